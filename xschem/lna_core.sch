v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
lna_core.sch   Cascode LNA core and calibration replica
------------------------------------------------------------} 0 -520 0 0 0.3 0.3 {}
T {Input device} 0 -380 0 0 0.3 0.3 {}
T {W 400u in 80 fingers: gm 40 mS at 2.9 mA, gm/Id 14
L 0.13u: fT, and the replica copies this finger} 100 40 0 0 0.2 0.2 {}
T {Cascode} 0 -260 0 0 0.3 0.3 {}
T {W 300u: Cgs and junction load at d1 small against M1,
Vdsat below 100 mV at the slow corner} 100 -180 0 0 0.2 0.2 {}
T {Load} 400 -380 0 0 0.3 0.3 {}
T {116 ohm: 19 dB ideal gain over Ls 0.75 nH, 0.33 V drop
w 10u keeps 2.9 mA well inside the rppd rating} 500 -320 0 0 0.2 0.2 {}
T {Cascode gate and supply bypass} 700 -100 0 0 0.3 0.3 {}
T {4 pF each: 16 ohm at 2.44 GHz, so vcas and vdd stay RF grounds} 700 -60 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 0 0 0 {name=p1 lab=g}
C {devices/iopin.sym} -200 40 0 0 {name=p2 lab=src}
C {devices/iopin.sym} -200 80 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 120 0 0 {name=p4 lab=vcas}
C {devices/iopin.sym} -200 160 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 0 0 0 {name=M1 l=0.13u w=400u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 0 0 0 {name=l1 lab=g}
C {devices/lab_pin.sym} 80 -30 0 0 {name=l2 lab=d1}
C {devices/lab_pin.sym} 80 30 0 0 {name=l3 lab=src}
C {devices/lab_pin.sym} 80 0 0 0 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 60 -200 0 0 {name=M2 l=0.13u w=300u ng=60 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l5 lab=vcas}
C {devices/lab_pin.sym} 80 -230 0 0 {name=l6 lab=out}
C {devices/lab_pin.sym} 80 -170 0 0 {name=l7 lab=d1}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l8 lab=vss}
C {sg13g2_pr/rppd.sym} 450 -300 0 0 {name=RL w=10e-6 l=4.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 450 -330 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 450 -270 0 0 {name=l10 lab=out}
C {sg13g2_pr/cap_cmim.sym} 700 -200 0 0 {name=Ccas model=cap_cmim w=52.0e-6 l=52.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -230 0 0 {name=l11 lab=vcas}
C {devices/lab_pin.sym} 700 -170 0 0 {name=l12 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 850 -200 0 0 {name=Cdd model=cap_cmim w=52.0e-6 l=52.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 850 -230 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 850 -170 0 0 {name=l14 lab=vss}
T {Wire loads} 0 300 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 100 400 0 0 {name=Cw_g model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 100 370 0 0 {name=l15 lab=g}
C {devices/lab_pin.sym} 100 430 0 0 {name=l16 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=Cw_d1 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 200 370 0 0 {name=l17 lab=d1}
C {devices/lab_pin.sym} 200 430 0 0 {name=l18 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=Cw_out model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 300 370 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 300 430 0 0 {name=l20 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=Cw_src model=cparasitic C=15f spiceprefix=X}
C {devices/lab_pin.sym} 400 370 0 0 {name=l21 lab=src}
C {devices/lab_pin.sym} 400 430 0 0 {name=l22 lab=vss}
