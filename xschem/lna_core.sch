v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------
* lna_core.sch        Cascode core, bias diode and replica pair, typed by typed_cells.tcl
* ----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -120 0 0 {name=p_g lab=g}
C {devices/iopin.sym} 120 -120 0 0 {name=p_src lab=src}
C {devices/opin.sym} 240 -120 0 0 {name=p_out lab=out}
C {devices/ipin.sym} 360 -120 0 0 {name=p_vcas lab=vcas}
C {devices/ipin.sym} 480 -120 0 0 {name=p_vbias lab=vbias}
C {devices/iopin.sym} 600 -120 0 0 {name=p_nmb lab=nmb}
C {devices/ipin.sym} 720 -120 0 0 {name=p_rin_p lab=rin_p}
C {devices/ipin.sym} 840 -120 0 0 {name=p_rin_n lab=rin_n}
C {devices/opin.sym} 960 -120 0 0 {name=p_rout_p lab=rout_p}
C {devices/opin.sym} 1080 -120 0 0 {name=p_rout_n lab=rout_n}
C {devices/iopin.sym} 1200 -120 0 0 {name=p_rtail_p lab=rtail_p}
C {devices/iopin.sym} 1320 -120 0 0 {name=p_rtail_n lab=rtail_n}
C {devices/ipin.sym} 1440 -120 0 0 {name=p_rcas lab=rcas}
C {devices/ipin.sym} 1560 -120 0 0 {name=p_gain_lo lab=gain_lo}
C {devices/iopin.sym} 1680 -120 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 1800 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=M1_1 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_20_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 60 0 0 {name=l_-20_60 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 90 0 0 {name=l_20_90 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 60 0 0 {name=l_20_60 sig_type=std_logic lab=vss}
T {gm 40 mS at 2.9 mA, gm/Id 14, 16 x 5 fingers of 5u} -60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=M1_2 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l_340_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 300 60 0 0 {name=l_300_60 sig_type=std_logic lab=g}
C {lab_pin.sym} 340 90 0 0 {name=l_340_90 sig_type=std_logic lab=src}
C {lab_pin.sym} 340 60 0 0 {name=l_340_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 60 0 0 {name=M1_3 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 660 30 0 0 {name=l_660_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 60 0 0 {name=l_620_60 sig_type=std_logic lab=g}
C {lab_pin.sym} 660 90 0 0 {name=l_660_90 sig_type=std_logic lab=src}
C {lab_pin.sym} 660 60 0 0 {name=l_660_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=M1_4 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l_980_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 60 0 0 {name=l_940_60 sig_type=std_logic lab=g}
C {lab_pin.sym} 980 90 0 0 {name=l_980_90 sig_type=std_logic lab=src}
C {lab_pin.sym} 980 60 0 0 {name=l_980_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 60 0 0 {name=M1_5 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l_1300_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1260 60 0 0 {name=l_1260_60 sig_type=std_logic lab=g}
C {lab_pin.sym} 1300 90 0 0 {name=l_1300_90 sig_type=std_logic lab=src}
C {lab_pin.sym} 1300 60 0 0 {name=l_1300_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=M1_6 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l_1620_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 60 0 0 {name=l_1580_60 sig_type=std_logic lab=g}
C {lab_pin.sym} 1620 90 0 0 {name=l_1620_90 sig_type=std_logic lab=src}
C {lab_pin.sym} 1620 60 0 0 {name=l_1620_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 60 0 0 {name=M1_7 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l_1940_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1900 60 0 0 {name=l_1900_60 sig_type=std_logic lab=g}
C {lab_pin.sym} 1940 90 0 0 {name=l_1940_90 sig_type=std_logic lab=src}
C {lab_pin.sym} 1940 60 0 0 {name=l_1940_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 0 {name=M1_8 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l_2260_30 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2220 60 0 0 {name=l_2220_60 sig_type=std_logic lab=g}
C {lab_pin.sym} 2260 90 0 0 {name=l_2260_90 sig_type=std_logic lab=src}
C {lab_pin.sym} 2260 60 0 0 {name=l_2260_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=M1_9 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_20_290 sig_type=std_logic lab=d1}
C {lab_pin.sym} -20 320 0 0 {name=l_-20_320 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 350 0 0 {name=l_20_350 sig_type=std_logic lab=src}
C {lab_pin.sym} 20 320 0 0 {name=l_20_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=M1_10 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l_340_290 sig_type=std_logic lab=d1}
C {lab_pin.sym} 300 320 0 0 {name=l_300_320 sig_type=std_logic lab=g}
C {lab_pin.sym} 340 350 0 0 {name=l_340_350 sig_type=std_logic lab=src}
C {lab_pin.sym} 340 320 0 0 {name=l_340_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=M1_11 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l_660_290 sig_type=std_logic lab=d1}
C {lab_pin.sym} 620 320 0 0 {name=l_620_320 sig_type=std_logic lab=g}
C {lab_pin.sym} 660 350 0 0 {name=l_660_350 sig_type=std_logic lab=src}
C {lab_pin.sym} 660 320 0 0 {name=l_660_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=M1_12 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l_980_290 sig_type=std_logic lab=d1}
C {lab_pin.sym} 940 320 0 0 {name=l_940_320 sig_type=std_logic lab=g}
C {lab_pin.sym} 980 350 0 0 {name=l_980_350 sig_type=std_logic lab=src}
C {lab_pin.sym} 980 320 0 0 {name=l_980_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 320 0 0 {name=M1_13 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l_1300_290 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1260 320 0 0 {name=l_1260_320 sig_type=std_logic lab=g}
C {lab_pin.sym} 1300 350 0 0 {name=l_1300_350 sig_type=std_logic lab=src}
C {lab_pin.sym} 1300 320 0 0 {name=l_1300_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=M1_14 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l_1620_290 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1580 320 0 0 {name=l_1580_320 sig_type=std_logic lab=g}
C {lab_pin.sym} 1620 350 0 0 {name=l_1620_350 sig_type=std_logic lab=src}
C {lab_pin.sym} 1620 320 0 0 {name=l_1620_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 320 0 0 {name=M1_15 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l_1940_290 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1900 320 0 0 {name=l_1900_320 sig_type=std_logic lab=g}
C {lab_pin.sym} 1940 350 0 0 {name=l_1940_350 sig_type=std_logic lab=src}
C {lab_pin.sym} 1940 320 0 0 {name=l_1940_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 320 0 0 {name=M1_16 model=sg13_lv_nmos w=25u l=0.13u ng=5 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l_2260_290 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2220 320 0 0 {name=l_2220_320 sig_type=std_logic lab=g}
C {lab_pin.sym} 2260 350 0 0 {name=l_2260_350 sig_type=std_logic lab=src}
C {lab_pin.sym} 2260 320 0 0 {name=l_2260_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=Mb_1 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_20_550 sig_type=std_logic lab=nmb}
C {lab_pin.sym} -20 580 0 0 {name=l_-20_580 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 20 610 0 0 {name=l_20_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l_20_580 sig_type=std_logic lab=vss}
T {M1 finger, 16 of them: 1:5 to M1} -60 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 580 0 0 {name=Mb_2 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l_340_550 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 300 580 0 0 {name=l_300_580 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 340 610 0 0 {name=l_340_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 580 0 0 {name=l_340_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 580 0 0 {name=Mb_3 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l_660_550 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 620 580 0 0 {name=l_620_580 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 610 0 0 {name=l_660_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 580 0 0 {name=l_660_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 580 0 0 {name=Mb_4 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l_980_550 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 940 580 0 0 {name=l_940_580 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 980 610 0 0 {name=l_980_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 580 0 0 {name=l_980_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 580 0 0 {name=Mb_5 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l_1300_550 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1260 580 0 0 {name=l_1260_580 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1300 610 0 0 {name=l_1300_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 580 0 0 {name=l_1300_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 580 0 0 {name=Mb_6 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l_1620_550 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1580 580 0 0 {name=l_1580_580 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1620 610 0 0 {name=l_1620_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 580 0 0 {name=l_1620_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 580 0 0 {name=Mb_7 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 550 0 0 {name=l_1940_550 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1900 580 0 0 {name=l_1900_580 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1940 610 0 0 {name=l_1940_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 580 0 0 {name=l_1940_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 580 0 0 {name=Mb_8 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 550 0 0 {name=l_2260_550 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 2220 580 0 0 {name=l_2220_580 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2260 610 0 0 {name=l_2260_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 580 0 0 {name=l_2260_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=Mb_9 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l_20_810 sig_type=std_logic lab=nmb}
C {lab_pin.sym} -20 840 0 0 {name=l_-20_840 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 20 870 0 0 {name=l_20_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l_20_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=Mb_10 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l_340_810 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 300 840 0 0 {name=l_300_840 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 340 870 0 0 {name=l_340_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 840 0 0 {name=l_340_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 840 0 0 {name=Mb_11 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l_660_810 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 620 840 0 0 {name=l_620_840 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 660 870 0 0 {name=l_660_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 840 0 0 {name=l_660_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 840 0 0 {name=Mb_12 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 810 0 0 {name=l_980_810 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 940 840 0 0 {name=l_940_840 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 980 870 0 0 {name=l_980_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 840 0 0 {name=l_980_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 840 0 0 {name=Mb_13 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 810 0 0 {name=l_1300_810 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1260 840 0 0 {name=l_1260_840 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1300 870 0 0 {name=l_1300_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 840 0 0 {name=l_1300_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 840 0 0 {name=Mb_14 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 810 0 0 {name=l_1620_810 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1580 840 0 0 {name=l_1580_840 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1620 870 0 0 {name=l_1620_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 840 0 0 {name=l_1620_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 840 0 0 {name=Mb_15 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 810 0 0 {name=l_1940_810 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1900 840 0 0 {name=l_1900_840 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1940 870 0 0 {name=l_1940_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 840 0 0 {name=l_1940_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 840 0 0 {name=Mb_16 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 810 0 0 {name=l_2260_810 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 2220 840 0 0 {name=l_2220_840 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 2260 870 0 0 {name=l_2260_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 840 0 0 {name=l_2260_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M2 model=sg13_lv_nmos w=67.5u l=0.13u ng=9 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l_20_1070 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 1100 0 0 {name=l_-20_1100 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 1130 0 0 {name=l_20_1130 sig_type=std_logic lab=d1}
C {lab_pin.sym} 20 1100 0 0 {name=l_20_1100 sig_type=std_logic lab=vss}
T {fixed part of the cascode, 67.5u of 300u on d1, 9 fingers of 7.5u} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=RL model=rppd body=vss w=10u l=4.2u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l_320_1070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 1130 0 0 {name=l_320_1130 sig_type=std_logic lab=out}
T {116 ohm, 19 dB ideal over Ls 0.75 nH} 260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 1100 0 0 {name=Ccascode model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l_640_1070 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 640 1130 0 0 {name=l_640_1130 sig_type=std_logic lab=vss}
T {4 pF, vcas stays an RF ground} 580 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 1100 0 0 {name=Csupply model=cap_cmim w=52u l=52u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l_960_1070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1130 0 0 {name=l_960_1130 sig_type=std_logic lab=vss}
T {4 pF local supply bypass} 900 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=Minput_p1 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l_1300_1070 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1260 1100 0 0 {name=l_1260_1100 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1300 1130 0 0 {name=l_1300_1130 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1300 1100 0 0 {name=l_1300_1100 sig_type=std_logic lab=vss}
T {M1 finger, 24 a side at M1 density} 1220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=Minput_p2 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l_1620_1070 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1580 1100 0 0 {name=l_1580_1100 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1620 1130 0 0 {name=l_1620_1130 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1620 1100 0 0 {name=l_1620_1100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=Minput_p3 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 0 {name=l_1940_1070 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1900 1100 0 0 {name=l_1900_1100 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1940 1130 0 0 {name=l_1940_1130 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1940 1100 0 0 {name=l_1940_1100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1100 0 0 {name=Minput_p4 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1070 0 0 {name=l_2260_1070 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 2220 1100 0 0 {name=l_2220_1100 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 2260 1130 0 0 {name=l_2260_1130 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 2260 1100 0 0 {name=l_2260_1100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Minput_p5 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l_20_1330 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} -20 1360 0 0 {name=l_-20_1360 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 20 1390 0 0 {name=l_20_1390 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 20 1360 0 0 {name=l_20_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1360 0 0 {name=Minput_p6 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1330 0 0 {name=l_340_1330 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 300 1360 0 0 {name=l_300_1360 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 340 1390 0 0 {name=l_340_1390 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 340 1360 0 0 {name=l_340_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1360 0 0 {name=Minput_p7 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1330 0 0 {name=l_660_1330 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 620 1360 0 0 {name=l_620_1360 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 660 1390 0 0 {name=l_660_1390 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 660 1360 0 0 {name=l_660_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1360 0 0 {name=Minput_p8 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l_980_1330 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 940 1360 0 0 {name=l_940_1360 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 980 1390 0 0 {name=l_980_1390 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 980 1360 0 0 {name=l_980_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1360 0 0 {name=Minput_p9 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 0 {name=l_1300_1330 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1260 1360 0 0 {name=l_1260_1360 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1300 1390 0 0 {name=l_1300_1390 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1300 1360 0 0 {name=l_1300_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1360 0 0 {name=Minput_p10 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 0 {name=l_1620_1330 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1580 1360 0 0 {name=l_1580_1360 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1620 1390 0 0 {name=l_1620_1390 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1620 1360 0 0 {name=l_1620_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1360 0 0 {name=Minput_p11 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1330 0 0 {name=l_1940_1330 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1900 1360 0 0 {name=l_1900_1360 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1940 1390 0 0 {name=l_1940_1390 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1940 1360 0 0 {name=l_1940_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1360 0 0 {name=Minput_p12 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1330 0 0 {name=l_2260_1330 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 2220 1360 0 0 {name=l_2220_1360 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 2260 1390 0 0 {name=l_2260_1390 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 2260 1360 0 0 {name=l_2260_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=Minput_p13 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_20_1590 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} -20 1620 0 0 {name=l_-20_1620 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 20 1650 0 0 {name=l_20_1650 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 20 1620 0 0 {name=l_20_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1620 0 0 {name=Minput_p14 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1590 0 0 {name=l_340_1590 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 300 1620 0 0 {name=l_300_1620 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 340 1650 0 0 {name=l_340_1650 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 340 1620 0 0 {name=l_340_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1620 0 0 {name=Minput_p15 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1590 0 0 {name=l_660_1590 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 620 1620 0 0 {name=l_620_1620 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 660 1650 0 0 {name=l_660_1650 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 660 1620 0 0 {name=l_660_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1620 0 0 {name=Minput_p16 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1590 0 0 {name=l_980_1590 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 940 1620 0 0 {name=l_940_1620 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 980 1650 0 0 {name=l_980_1650 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 980 1620 0 0 {name=l_980_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1620 0 0 {name=Minput_p17 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 0 {name=l_1300_1590 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1260 1620 0 0 {name=l_1260_1620 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1300 1650 0 0 {name=l_1300_1650 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1300 1620 0 0 {name=l_1300_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1620 0 0 {name=Minput_p18 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 0 {name=l_1620_1590 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1580 1620 0 0 {name=l_1580_1620 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1620 1650 0 0 {name=l_1620_1650 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1620 1620 0 0 {name=l_1620_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1620 0 0 {name=Minput_p19 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1590 0 0 {name=l_1940_1590 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1900 1620 0 0 {name=l_1900_1620 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1940 1650 0 0 {name=l_1940_1650 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1940 1620 0 0 {name=l_1940_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1620 0 0 {name=Minput_p20 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1590 0 0 {name=l_2260_1590 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 2220 1620 0 0 {name=l_2220_1620 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 2260 1650 0 0 {name=l_2260_1650 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 2260 1620 0 0 {name=l_2260_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1880 0 0 {name=Minput_p21 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l_20_1850 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} -20 1880 0 0 {name=l_-20_1880 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 20 1910 0 0 {name=l_20_1910 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 20 1880 0 0 {name=l_20_1880 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1880 0 0 {name=Minput_p22 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1850 0 0 {name=l_340_1850 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 300 1880 0 0 {name=l_300_1880 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 340 1910 0 0 {name=l_340_1910 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 340 1880 0 0 {name=l_340_1880 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1880 0 0 {name=Minput_p23 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1850 0 0 {name=l_660_1850 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 620 1880 0 0 {name=l_620_1880 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 660 1910 0 0 {name=l_660_1910 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 660 1880 0 0 {name=l_660_1880 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1880 0 0 {name=Minput_p24 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1850 0 0 {name=l_980_1850 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 940 1880 0 0 {name=l_940_1880 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 980 1910 0 0 {name=l_980_1910 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 980 1880 0 0 {name=l_980_1880 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1880 0 0 {name=Mcascode_p model=sg13_lv_nmos w=480u l=0.13u ng=48 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1850 0 0 {name=l_1300_1850 sig_type=std_logic lab=rout_n}
C {lab_pin.sym} 1260 1880 0 0 {name=l_1260_1880 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 1300 1910 0 0 {name=l_1300_1910 sig_type=std_logic lab=ndrain_p}
C {lab_pin.sym} 1300 1880 0 0 {name=l_1300_1880 sig_type=std_logic lab=vss}
T {a fifth of M2 density, low Vgs leaves the input its Vds at code 31} 1220 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 1880 0 0 {name=Rload_p1 model=rppd body=vss w=2u l=4.0u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1850 0 0 {name=l_1600_1850 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 1910 0 0 {name=l_1600_1910 sig_type=std_logic lab=rout_p}
T {4 x 550 ohm, A(1+y) near 1.7} 1540 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 1880 0 0 {name=Rload_p2 model=rppd body=vss w=2u l=4.0u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1850 0 0 {name=l_1920_1850 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 1910 0 0 {name=l_1920_1910 sig_type=std_logic lab=rout_p}
C {sg13g2_pr/rppd.sym} 2240 1880 0 0 {name=Rload_p3 model=rppd body=vss w=2u l=4.0u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1850 0 0 {name=l_2240_1850 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2240 1910 0 0 {name=l_2240_1910 sig_type=std_logic lab=rout_p}
C {sg13g2_pr/rppd.sym} 0 2140 0 0 {name=Rload_p4 model=rppd body=vss w=2u l=4.0u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 2110 0 0 {name=l_0_2110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 2170 0 0 {name=l_0_2170 sig_type=std_logic lab=rout_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2140 0 0 {name=Minput_n1 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 2110 0 0 {name=l_340_2110 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 300 2140 0 0 {name=l_300_2140 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 340 2170 0 0 {name=l_340_2170 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 340 2140 0 0 {name=l_340_2140 sig_type=std_logic lab=vss}
T {M1 finger, 24 a side at M1 density} 260 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2140 0 0 {name=Minput_n2 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 2110 0 0 {name=l_660_2110 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 620 2140 0 0 {name=l_620_2140 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 660 2170 0 0 {name=l_660_2170 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 660 2140 0 0 {name=l_660_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2140 0 0 {name=Minput_n3 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2110 0 0 {name=l_980_2110 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 940 2140 0 0 {name=l_940_2140 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 980 2170 0 0 {name=l_980_2170 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 980 2140 0 0 {name=l_980_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2140 0 0 {name=Minput_n4 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2110 0 0 {name=l_1300_2110 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1260 2140 0 0 {name=l_1260_2140 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1300 2170 0 0 {name=l_1300_2170 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1300 2140 0 0 {name=l_1300_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2140 0 0 {name=Minput_n5 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 0 {name=l_1620_2110 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1580 2140 0 0 {name=l_1580_2140 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1620 2170 0 0 {name=l_1620_2170 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1620 2140 0 0 {name=l_1620_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2140 0 0 {name=Minput_n6 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 2110 0 0 {name=l_1940_2110 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1900 2140 0 0 {name=l_1900_2140 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1940 2170 0 0 {name=l_1940_2170 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1940 2140 0 0 {name=l_1940_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2140 0 0 {name=Minput_n7 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 2110 0 0 {name=l_2260_2110 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 2220 2140 0 0 {name=l_2220_2140 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 2260 2170 0 0 {name=l_2260_2170 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 2260 2140 0 0 {name=l_2260_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Minput_n8 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l_20_2370 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} -20 2400 0 0 {name=l_-20_2400 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 20 2430 0 0 {name=l_20_2430 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 20 2400 0 0 {name=l_20_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2400 0 0 {name=Minput_n9 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 2370 0 0 {name=l_340_2370 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 300 2400 0 0 {name=l_300_2400 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 340 2430 0 0 {name=l_340_2430 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 340 2400 0 0 {name=l_340_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=Minput_n10 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l_660_2370 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 620 2400 0 0 {name=l_620_2400 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 660 2430 0 0 {name=l_660_2430 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 660 2400 0 0 {name=l_660_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2400 0 0 {name=Minput_n11 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l_980_2370 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 940 2400 0 0 {name=l_940_2400 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 980 2430 0 0 {name=l_980_2430 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 980 2400 0 0 {name=l_980_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=Minput_n12 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l_1300_2370 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1260 2400 0 0 {name=l_1260_2400 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1300 2430 0 0 {name=l_1300_2430 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1300 2400 0 0 {name=l_1300_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=Minput_n13 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2370 0 0 {name=l_1620_2370 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1580 2400 0 0 {name=l_1580_2400 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1620 2430 0 0 {name=l_1620_2430 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1620 2400 0 0 {name=l_1620_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2400 0 0 {name=Minput_n14 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 2370 0 0 {name=l_1940_2370 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1900 2400 0 0 {name=l_1900_2400 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1940 2430 0 0 {name=l_1940_2430 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1940 2400 0 0 {name=l_1940_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2400 0 0 {name=Minput_n15 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 2370 0 0 {name=l_2260_2370 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 2220 2400 0 0 {name=l_2220_2400 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 2260 2430 0 0 {name=l_2260_2430 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 2260 2400 0 0 {name=l_2260_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2660 0 0 {name=Minput_n16 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l_20_2630 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} -20 2660 0 0 {name=l_-20_2660 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 20 2690 0 0 {name=l_20_2690 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 20 2660 0 0 {name=l_20_2660 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2660 0 0 {name=Minput_n17 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 2630 0 0 {name=l_340_2630 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 300 2660 0 0 {name=l_300_2660 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 340 2690 0 0 {name=l_340_2690 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 340 2660 0 0 {name=l_340_2660 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2660 0 0 {name=Minput_n18 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 2630 0 0 {name=l_660_2630 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 620 2660 0 0 {name=l_620_2660 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 660 2690 0 0 {name=l_660_2690 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 660 2660 0 0 {name=l_660_2660 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2660 0 0 {name=Minput_n19 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2630 0 0 {name=l_980_2630 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 940 2660 0 0 {name=l_940_2660 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 980 2690 0 0 {name=l_980_2690 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 980 2660 0 0 {name=l_980_2660 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2660 0 0 {name=Minput_n20 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2630 0 0 {name=l_1300_2630 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1260 2660 0 0 {name=l_1260_2660 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1300 2690 0 0 {name=l_1300_2690 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1300 2660 0 0 {name=l_1300_2660 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2660 0 0 {name=Minput_n21 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2630 0 0 {name=l_1620_2630 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1580 2660 0 0 {name=l_1580_2660 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1620 2690 0 0 {name=l_1620_2690 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1620 2660 0 0 {name=l_1620_2660 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2660 0 0 {name=Minput_n22 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 2630 0 0 {name=l_1940_2630 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 1900 2660 0 0 {name=l_1900_2660 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1940 2690 0 0 {name=l_1940_2690 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 1940 2660 0 0 {name=l_1940_2660 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2660 0 0 {name=Minput_n23 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 2630 0 0 {name=l_2260_2630 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 2220 2660 0 0 {name=l_2220_2660 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 2260 2690 0 0 {name=l_2260_2690 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 2260 2660 0 0 {name=l_2260_2660 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2920 0 0 {name=Minput_n24 model=sg13_lv_nmos w=5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2890 0 0 {name=l_20_2890 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} -20 2920 0 0 {name=l_-20_2920 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 20 2950 0 0 {name=l_20_2950 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 20 2920 0 0 {name=l_20_2920 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2920 0 0 {name=Mcascode_n model=sg13_lv_nmos w=480u l=0.13u ng=48 m=1 spiceprefix=X}
C {lab_pin.sym} 340 2890 0 0 {name=l_340_2890 sig_type=std_logic lab=rout_p}
C {lab_pin.sym} 300 2920 0 0 {name=l_300_2920 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 340 2950 0 0 {name=l_340_2950 sig_type=std_logic lab=ndrain_n}
C {lab_pin.sym} 340 2920 0 0 {name=l_340_2920 sig_type=std_logic lab=vss}
T {a fifth of M2 density, low Vgs leaves the input its Vds at code 31} 260 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 2920 0 0 {name=Rload_n1 model=rppd body=vss w=2u l=4.0u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 2890 0 0 {name=l_640_2890 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 2950 0 0 {name=l_640_2950 sig_type=std_logic lab=rout_n}
T {4 x 550 ohm, A(1+y) near 1.7} 580 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 2920 0 0 {name=Rload_n2 model=rppd body=vss w=2u l=4.0u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 2890 0 0 {name=l_960_2890 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 2950 0 0 {name=l_960_2950 sig_type=std_logic lab=rout_n}
C {sg13g2_pr/rppd.sym} 1280 2920 0 0 {name=Rload_n3 model=rppd body=vss w=2u l=4.0u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 2890 0 0 {name=l_1280_2890 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1280 2950 0 0 {name=l_1280_2950 sig_type=std_logic lab=rout_n}
C {sg13g2_pr/rppd.sym} 1600 2920 0 0 {name=Rload_n4 model=rppd body=vss w=2u l=4.0u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 2890 0 0 {name=l_1600_2890 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 2950 0 0 {name=l_1600_2950 sig_type=std_logic lab=rout_n}
C {sg13g2_pr/rppd.sym} 1920 2920 0 0 {name=Rdegeneration_1 model=rppd body=vss w=2u l=3.51u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 2890 0 0 {name=l_1920_2890 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 1920 2950 0 0 {name=l_1920_2950 sig_type=std_logic lab=rtail_n}
T {4 x 490 ohm bridge, y near 0.7} 1860 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 2920 0 0 {name=Rdegeneration_2 model=rppd body=vss w=2u l=3.51u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 2890 0 0 {name=l_2240_2890 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 2240 2950 0 0 {name=l_2240_2950 sig_type=std_logic lab=rtail_n}
C {sg13g2_pr/rppd.sym} 0 3180 0 0 {name=Rdegeneration_3 model=rppd body=vss w=2u l=3.51u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3150 0 0 {name=l_0_3150 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 0 3210 0 0 {name=l_0_3210 sig_type=std_logic lab=rtail_n}
C {sg13g2_pr/rppd.sym} 320 3180 0 0 {name=Rdegeneration_4 model=rppd body=vss w=2u l=3.51u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 3150 0 0 {name=l_320_3150 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 320 3210 0 0 {name=l_320_3210 sig_type=std_logic lab=rtail_n}
C {sg13g2_pr/rppd.sym} 640 3180 0 0 {name=Rsense_p model=rppd body=vss w=1u l=23u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 3150 0 0 {name=l_640_3150 sig_type=std_logic lab=rtail_p}
C {lab_pin.sym} 640 3210 0 0 {name=l_640_3210 sig_type=std_logic lab=rcs}
T {common source sense} 580 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 3180 0 0 {name=Rsense_n model=rppd body=vss w=1u l=23u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 3150 0 0 {name=l_960_3150 sig_type=std_logic lab=rtail_n}
C {lab_pin.sym} 960 3210 0 0 {name=l_960_3210 sig_type=std_logic lab=rcs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 3180 0 0 {name=Mrcas_gate model=sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 3150 0 0 {name=l_1300_3150 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 1260 3180 0 0 {name=l_1260_3180 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 1300 3210 0 0 {name=l_1300_3210 sig_type=std_logic lab=nrcas}
C {lab_pin.sym} 1300 3180 0 0 {name=l_1300_3180 sig_type=std_logic lab=vss}
T {cascode gate one Vgs above the tails} 1220 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3180 0 0 {name=Mrcas_drop model=sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 3150 0 0 {name=l_1620_3150 sig_type=std_logic lab=nrcas}
C {lab_pin.sym} 1580 3180 0 0 {name=l_1580_3180 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 1620 3210 0 0 {name=l_1620_3210 sig_type=std_logic lab=rcs}
C {lab_pin.sym} 1620 3180 0 0 {name=l_1620_3180 sig_type=std_logic lab=vss}
T {triode, holds the input Vds whatever the tails do} 1540 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 3180 0 0 {name=M2_out model=sg13_lv_nmos w=232.5u l=0.13u ng=31 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 3150 0 0 {name=l_1940_3150 sig_type=std_logic lab=out}
C {lab_pin.sym} 1900 3180 0 0 {name=l_1900_3180 sig_type=std_logic lab=steer_out}
C {lab_pin.sym} 1940 3210 0 0 {name=l_1940_3210 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1940 3180 0 0 {name=l_1940_3180 sig_type=std_logic lab=vss}
T {switched part to out, 31 fingers of 7.5u} 1860 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3180 0 0 {name=M2_vdd model=sg13_lv_nmos w=232.5u l=0.13u ng=31 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 3150 0 0 {name=l_2260_3150 sig_type=std_logic lab=dump}
C {lab_pin.sym} 2220 3180 0 0 {name=l_2220_3180 sig_type=std_logic lab=steer_vdd}
C {lab_pin.sym} 2260 3210 0 0 {name=l_2260_3210 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2260 3180 0 0 {name=l_2260_3180 sig_type=std_logic lab=vss}
T {switched part to vdd, about 0.31 of the RF current left on out} 2180 3230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3440 0 0 {name=Rdump model=rppd body=vss w=7.75u l=4.2u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 3410 0 0 {name=l_0_3410 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 3470 0 0 {name=l_0_3470 sig_type=std_logic lab=dump}
T {R_L at 300/232.5, the drop of out in high-gain mode} -60 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 3440 0 0 {name=Csteer_out model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 320 3410 0 0 {name=l_320_3410 sig_type=std_logic lab=steer_out}
C {lab_pin.sym} 320 3470 0 0 {name=l_320_3470 sig_type=std_logic lab=vss}
T {2 pF, RF ground of the switched gates} 260 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 3440 0 0 {name=Csteer_vdd model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 640 3410 0 0 {name=l_640_3410 sig_type=std_logic lab=steer_vdd}
C {lab_pin.sym} 640 3470 0 0 {name=l_640_3470 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3440 0 0 {name=Mpass_out_n model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 3410 0 0 {name=l_980_3410 sig_type=std_logic lab=steer_out}
C {lab_pin.sym} 940 3440 0 0 {name=l_940_3440 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 980 3470 0 0 {name=l_980_3470 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 980 3440 0 0 {name=l_980_3440 sig_type=std_logic lab=vss}
T {transmission gates from vcas} 900 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 3440 0 0 {name=Mpass_out_p model=sg13_lv_pmos w=8u l=0.13u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 3470 0 0 {name=l_1300_3470 sig_type=std_logic lab=steer_out}
C {lab_pin.sym} 1260 3440 0 0 {name=l_1260_3440 sig_type=std_logic lab=gain_lo}
C {lab_pin.sym} 1300 3410 0 0 {name=l_1300_3410 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1300 3440 0 0 {name=l_1300_3440 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 3440 0 0 {name=Mpass_vdd_n model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 3410 0 0 {name=l_1620_3410 sig_type=std_logic lab=steer_vdd}
C {lab_pin.sym} 1580 3440 0 0 {name=l_1580_3440 sig_type=std_logic lab=gain_lo}
C {lab_pin.sym} 1620 3470 0 0 {name=l_1620_3470 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1620 3440 0 0 {name=l_1620_3440 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 3440 0 0 {name=Mpass_vdd_p model=sg13_lv_pmos w=8u l=0.13u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 3470 0 0 {name=l_1940_3470 sig_type=std_logic lab=steer_vdd}
C {lab_pin.sym} 1900 3440 0 0 {name=l_1900_3440 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 1940 3410 0 0 {name=l_1940_3410 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1940 3440 0 0 {name=l_1940_3440 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 3440 0 0 {name=Mpull_out model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 3410 0 0 {name=l_2260_3410 sig_type=std_logic lab=steer_out}
C {lab_pin.sym} 2220 3440 0 0 {name=l_2220_3440 sig_type=std_logic lab=gain_lo}
C {lab_pin.sym} 2260 3470 0 0 {name=l_2260_3470 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 3440 0 0 {name=l_2260_3440 sig_type=std_logic lab=vss}
T {holds the copy that is off at vss} 2180 3490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=Mpull_vdd model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 3670 0 0 {name=l_20_3670 sig_type=std_logic lab=steer_vdd}
C {lab_pin.sym} -20 3700 0 0 {name=l_-20_3700 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 20 3730 0 0 {name=l_20_3730 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 3700 0 0 {name=l_20_3700 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 3700 0 0 {name=Mmode_n model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 3670 0 0 {name=l_340_3670 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 300 3700 0 0 {name=l_300_3700 sig_type=std_logic lab=gain_lo}
C {lab_pin.sym} 340 3730 0 0 {name=l_340_3730 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 3700 0 0 {name=l_340_3700 sig_type=std_logic lab=vss}
T {mode inverter on vdd} 260 3750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 3700 0 0 {name=Mmode_p model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 3730 0 0 {name=l_660_3730 sig_type=std_logic lab=gain_hi}
C {lab_pin.sym} 620 3700 0 0 {name=l_620_3700 sig_type=std_logic lab=gain_lo}
C {lab_pin.sym} 660 3670 0 0 {name=l_660_3670 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 3700 0 0 {name=l_660_3700 sig_type=std_logic lab=vdd}
