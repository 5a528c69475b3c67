v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------
* lna_core.sch        Cascode core and replica pair, typed by typed_cells.tcl
* ----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -120 0 0 {name=p_g lab=g}
C {devices/iopin.sym} 120 -120 0 0 {name=p_src lab=src}
C {devices/opin.sym} 240 -120 0 0 {name=p_out lab=out}
C {devices/ipin.sym} 360 -120 0 0 {name=p_vcas lab=vcas}
C {devices/ipin.sym} 480 -120 0 0 {name=p_rin_p lab=rin_p}
C {devices/ipin.sym} 600 -120 0 0 {name=p_rin_n lab=rin_n}
C {devices/opin.sym} 720 -120 0 0 {name=p_rout_p lab=rout_p}
C {devices/opin.sym} 840 -120 0 0 {name=p_rout_n lab=rout_n}
C {devices/iopin.sym} 960 -120 0 0 {name=p_rtail_p lab=rtail_p}
C {devices/iopin.sym} 1080 -120 0 0 {name=p_rtail_n lab=rtail_n}
C {devices/ipin.sym} 1200 -120 0 0 {name=p_rcas lab=rcas}
C {devices/iopin.sym} 1320 -120 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 1440 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1 model=sg13_lv_nmos w=400u l=0.13u ng=80 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_20_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 60 0 0 {name=l_-20_60 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 90 0 0 {name=l_20_90 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 60 0 0 {name=l_20_60 sig_type=std_logic lab=vss}
T {gm 40 mS at 2.9 mA, gm/Id 14, 80 fingers of 5u} -60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=M2 model=sg13_lv_nmos w=300u l=0.13u ng=60 m=1 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l_340_30 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 60 0 0 {name=l_300_60 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 340 90 0 0 {name=l_340_90 sig_type=std_logic lab=d1}
C {lab_pin.sym} 340 60 0 0 {name=l_340_60 sig_type=std_logic lab=vss}
T {small load on d1, Vdsat under 100 mV} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 60 0 0 {name=RL model=rppd body=vss w=10u l=4.2u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l_640_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 90 0 0 {name=l_640_90 sig_type=std_logic lab=out}
T {116 ohm, 19 dB ideal over Ls 0.75 nH} 580 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 60 0 0 {name=Ccascode model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 960 30 0 0 {name=l_960_30 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 960 90 0 0 {name=l_960_90 sig_type=std_logic lab=vss}
T {4 pF, vcas stays an RF ground} 900 110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1280 60 0 0 {name=Csupply model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l_1280_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 90 0 0 {name=l_1280_90 sig_type=std_logic lab=vss}
T {4 pF local supply bypass} 1220 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=Minput_p1 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l_1620_30 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1580 60 0 0 {name=l_1580_60 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1620 90 0 0 {name=l_1620_90 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1620 60 0 0 {name=l_1620_60 sig_type=std_logic lab=vss}
T {M1 finger, six a side} 1540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 60 0 0 {name=Minput_p2 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l_1940_30 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1900 60 0 0 {name=l_1900_60 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1940 90 0 0 {name=l_1940_90 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1940 60 0 0 {name=l_1940_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 0 {name=Minput_p3 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l_2260_30 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 2220 60 0 0 {name=l_2220_60 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 2260 90 0 0 {name=l_2260_90 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 2260 60 0 0 {name=l_2260_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Minput_p4 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_20_290 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} -20 320 0 0 {name=l_-20_320 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 20 350 0 0 {name=l_20_350 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 20 320 0 0 {name=l_20_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=Minput_p5 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l_340_290 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 300 320 0 0 {name=l_300_320 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 340 350 0 0 {name=l_340_350 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 340 320 0 0 {name=l_340_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=Minput_p6 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l_660_290 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 620 320 0 0 {name=l_620_320 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 660 350 0 0 {name=l_660_350 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 660 320 0 0 {name=l_660_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=Mcascode_p model=sg13_lv_nmos w=45u l=0.13u ng=10 m=1 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l_980_290 sig_type=std_logic lab=rout_n}
C {lab_pin.sym} 940 320 0 0 {name=l_940_320 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 980 350 0 0 {name=l_980_350 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 980 320 0 0 {name=l_980_320 sig_type=std_logic lab=vss}
T {half M2 density, lower Vgs keeps the stack inside 1.08 V} 900 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 320 0 0 {name=Rload_p model=rppd body=vss w=2u l=5.84u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_1280_290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 350 0 0 {name=l_1280_350 sig_type=std_logic lab=rout_p}
T {792 ohm, A(1+y) near 2.4} 1220 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=Minput_n1 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l_1620_290 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1580 320 0 0 {name=l_1580_320 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1620 350 0 0 {name=l_1620_350 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1620 320 0 0 {name=l_1620_320 sig_type=std_logic lab=vss}
T {M1 finger, six a side} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 320 0 0 {name=Minput_n2 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l_1940_290 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1900 320 0 0 {name=l_1900_320 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1940 350 0 0 {name=l_1940_350 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1940 320 0 0 {name=l_1940_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 320 0 0 {name=Minput_n3 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l_2260_290 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 2220 320 0 0 {name=l_2220_320 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 2260 350 0 0 {name=l_2260_350 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 2260 320 0 0 {name=l_2260_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=Minput_n4 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_20_550 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} -20 580 0 0 {name=l_-20_580 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 20 610 0 0 {name=l_20_610 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 20 580 0 0 {name=l_20_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 580 0 0 {name=Minput_n5 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l_340_550 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 300 580 0 0 {name=l_300_580 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 340 610 0 0 {name=l_340_610 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 340 580 0 0 {name=l_340_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 580 0 0 {name=Minput_n6 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l_660_550 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 620 580 0 0 {name=l_620_580 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 660 610 0 0 {name=l_660_610 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 660 580 0 0 {name=l_660_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 580 0 0 {name=Mcascode_n model=sg13_lv_nmos w=45u l=0.13u ng=10 m=1 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l_980_550 sig_type=std_logic lab=rout_p}
C {lab_pin.sym} 940 580 0 0 {name=l_940_580 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 980 610 0 0 {name=l_980_610 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 980 580 0 0 {name=l_980_580 sig_type=std_logic lab=vss}
T {half M2 density, lower Vgs keeps the stack inside 1.08 V} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 580 0 0 {name=Rload_n model=rppd body=vss w=2u l=5.84u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l_1280_550 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 610 0 0 {name=l_1280_610 sig_type=std_logic lab=rout_n}
T {792 ohm, A(1+y) near 2.4} 1220 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 580 0 0 {name=Rdegeneration model=rppd body=vss w=2u l=3.51u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 550 0 0 {name=l_1600_550 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1600 610 0 0 {name=l_1600_610 sig_type=std_logic lab=rtail_n}
T {490 ohm, y near 0.7 with Rsense} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 580 0 0 {name=Rsense_p model=rppd body=vss w=1u l=23u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 550 0 0 {name=l_1920_550 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1920 610 0 0 {name=l_1920_610 sig_type=std_logic lab=rcs}
T {common source sense} 1860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 580 0 0 {name=Rsense_n model=rppd body=vss w=1u l=23u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 550 0 0 {name=l_2240_550 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 2240 610 0 0 {name=l_2240_610 sig_type=std_logic lab=rcs}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=Mrcas_gate model=sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l_20_810 sig_type=std_logic lab=rcas}
C {lab_pin.sym} -20 840 0 0 {name=l_-20_840 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 20 870 0 0 {name=l_20_870 sig_type=std_logic lab=nrcas}
C {lab_pin.sym} 20 840 0 0 {name=l_20_840 sig_type=std_logic lab=vss}
T {cascode Vgs at the replica cascode density} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=Mrcas_drop model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l_340_810 sig_type=std_logic lab=nrcas}
C {lab_pin.sym} 300 840 0 0 {name=l_300_840 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 340 870 0 0 {name=l_340_870 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 340 840 0 0 {name=l_340_840 sig_type=std_logic lab=vss}
T {triode, input Vds above Vdsat} 260 890 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 840 0 0 {name=Cw_g model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=l_640_810 sig_type=std_logic lab=g}
C {lab_pin.sym} 640 870 0 0 {name=l_640_870 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 840 0 0 {name=Cw_d1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 810 0 0 {name=l_960_810 sig_type=std_logic lab=d1}
C {lab_pin.sym} 960 870 0 0 {name=l_960_870 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 840 0 0 {name=Cw_out model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_1280_810 sig_type=std_logic lab=out}
C {lab_pin.sym} 1280 870 0 0 {name=l_1280_870 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 840 0 0 {name=Cw_src model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1600 810 0 0 {name=l_1600_810 sig_type=std_logic lab=src}
C {lab_pin.sym} 1600 870 0 0 {name=l_1600_870 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 840 0 0 {name=Cw_rout_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 810 0 0 {name=l_1920_810 sig_type=std_logic lab=rout_p}
C {lab_pin.sym} 1920 870 0 0 {name=l_1920_870 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 840 0 0 {name=Cw_rout_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 810 0 0 {name=l_2240_810 sig_type=std_logic lab=rout_n}
C {lab_pin.sym} 2240 870 0 0 {name=l_2240_870 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1100 0 0 {name=Cw_rtail_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l_0_1070 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 0 1130 0 0 {name=l_0_1130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1100 0 0 {name=Cw_rtail_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l_320_1070 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 320 1130 0 0 {name=l_320_1130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1100 0 0 {name=Cw_rcas model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l_640_1070 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 640 1130 0 0 {name=l_640_1130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1100 0 0 {name=Cw_rcs model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l_960_1070 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 960 1130 0 0 {name=l_960_1130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1100 0 0 {name=Cw_ndrain_p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l_1280_1070 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1280 1130 0 0 {name=l_1280_1130 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1100 0 0 {name=Cw_ndrain_n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l_1600_1070 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1600 1130 0 0 {name=l_1600_1130 sig_type=std_logic lab=vss}
