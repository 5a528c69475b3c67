v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
band_switch.sch   Switched gate-source capacitor for DECT
------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
T {Band capacitor} 0 -260 0 0 0.3 0.3 {}
T {470 fF: moves the 2.44 GHz match to 1.89 GHz
with Lg 6.2 nH and Cdc 5.4 pF} 100 -200 0 0 0.2 0.2 {}
T {Switch} 0 -60 0 0 0.3 0.3 {}
T {W 120u: 7 ohm on at slow_hot, where 30u gave 29 ohm
and 0.6 dB of NF at 1.89 GHz. Its off capacitance in
series with Cband is part of the 2.44 GHz match} 100 60 0 0 0.2 0.2 {}
T {Bleed} 400 -60 0 0 0.3 0.3 {}
T {10 kohm: holds the floating plate at the source
potential when the switch is off} 500 0 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=g}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=src}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=band}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 60 -200 0 0 {name=Cband model=cap_cmim w=15.0e-6 l=21.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l2 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=Msw l=0.13u w=120u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 0 0 0 {name=l3 lab=gate}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l4 lab=plate}
C {devices/lab_pin.sym} 80 30 0 0 {name=l5 lab=src}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=vss}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=Rbleed w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 -30 0 0 {name=l7 lab=plate}
C {devices/lab_pin.sym} 450 30 0 0 {name=l8 lab=src}
T {Gate resistor} 800 -60 0 0 0.3 0.3 {}
T {10.4 kohm: the gate floats at RF, so the noise of the
band driver stays off the plate. 0.1 dB of NF at 2.44 GHz} 900 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 850 0 0 0 {name=Rgate w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 850 -30 0 0 {name=l11 lab=band}
C {devices/lab_pin.sym} 850 30 0 0 {name=l12 lab=gate}
T {Wire loads} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=Cw_plate model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l9 lab=plate}
C {devices/lab_pin.sym} 100 330 0 0 {name=l10 lab=vss}
