v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
input_bias.sch   Input DC block and gate bias resistor
------------------------------------------------------------} 0 -400 0 0 0.3 0.3 {}
T {DC block} 0 -260 0 0 0.3 0.3 {}
T {5.4 pF: 12 ohm at 2.44 GHz, so Lg and its loss shrink
to 6.2 nH. Bottom plate on the pad side, away from the gate} 100 -200 0 0 0.2 0.2 {}
T {Gate bias} 0 -60 0 0 0.3 0.3 {}
T {20.8 kohm: under 0.04 dB of NF, with vbias bypassed
in bias_dac. Settles the gate in about 130 ns with Cdc} 100 0 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=g}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=vbias}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 60 -200 0 0 {name=Cdc model=cap_cmim w=60.0e-6 l=60.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 60 -230 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l2 lab=pad}
C {sg13g2_pr/rppd.sym} 60 0 0 0 {name=Rbias w=0.5e-6 l=40e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 60 -30 0 0 {name=l3 lab=vbias}
C {devices/lab_pin.sym} 60 30 0 0 {name=l4 lab=g}
T {Wire loads} 0 200 0 0 0.3 0.3 {}
T {10 fF of pad wiring and 30 fF of Cdc bottom plate} 200 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=Cw_pad model=cparasitic C=40f spiceprefix=X}
C {devices/lab_pin.sym} 100 270 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 100 330 0 0 {name=l6 lab=vss}
