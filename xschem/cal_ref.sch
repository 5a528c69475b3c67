v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------
* cal_ref.sch         Step and target string with swap gates, typed by typed_cells.tcl
* ----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p_swap lab=swap}
C {devices/ipin.sym} 120 -120 0 0 {name=p_vstring lab=vstring}
C {devices/opin.sym} 240 -120 0 0 {name=p_rin_p lab=rin_p}
C {devices/opin.sym} 360 -120 0 0 {name=p_rin_n lab=rin_n}
C {devices/opin.sym} 480 -120 0 0 {name=p_ref_p lab=ref_p}
C {devices/opin.sym} 600 -120 0 0 {name=p_ref_n lab=ref_n}
C {devices/iopin.sym} 720 -120 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 840 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/rppd.sym} 0 60 0 0 {name=Rref_hi_1 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l_0_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 90 0 0 {name=l_0_90 sig_type=std_logic lab=nref_hi_1}
T {14 x 500 ohm, 2u wide} -60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 60 0 0 {name=Rref_hi_2 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l_320_30 sig_type=std_logic lab=nref_hi_1}
C {lab_pin.sym} 320 90 0 0 {name=l_320_90 sig_type=std_logic lab=nref_hi_2}
C {sg13g2_pr/rppd.sym} 640 60 0 0 {name=Rref_hi_3 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l_640_30 sig_type=std_logic lab=nref_hi_2}
C {lab_pin.sym} 640 90 0 0 {name=l_640_90 sig_type=std_logic lab=nref_hi_3}
C {sg13g2_pr/rppd.sym} 960 60 0 0 {name=Rref_hi_4 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 30 0 0 {name=l_960_30 sig_type=std_logic lab=nref_hi_3}
C {lab_pin.sym} 960 90 0 0 {name=l_960_90 sig_type=std_logic lab=nref_hi_4}
C {sg13g2_pr/rppd.sym} 1280 60 0 0 {name=Rref_hi_5 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l_1280_30 sig_type=std_logic lab=nref_hi_4}
C {lab_pin.sym} 1280 90 0 0 {name=l_1280_90 sig_type=std_logic lab=nref_hi_5}
C {sg13g2_pr/rppd.sym} 1600 60 0 0 {name=Rref_hi_6 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 30 0 0 {name=l_1600_30 sig_type=std_logic lab=nref_hi_5}
C {lab_pin.sym} 1600 90 0 0 {name=l_1600_90 sig_type=std_logic lab=nref_hi_6}
C {sg13g2_pr/rppd.sym} 1920 60 0 0 {name=Rref_hi_7 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l_1920_30 sig_type=std_logic lab=nref_hi_6}
C {lab_pin.sym} 1920 90 0 0 {name=l_1920_90 sig_type=std_logic lab=nref_hi_7}
C {sg13g2_pr/rppd.sym} 2240 60 0 0 {name=Rref_hi_8 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 30 0 0 {name=l_2240_30 sig_type=std_logic lab=nref_hi_7}
C {lab_pin.sym} 2240 90 0 0 {name=l_2240_90 sig_type=std_logic lab=nref_hi_8}
C {sg13g2_pr/rppd.sym} 0 320 0 0 {name=Rref_hi_9 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l_0_290 sig_type=std_logic lab=nref_hi_8}
C {lab_pin.sym} 0 350 0 0 {name=l_0_350 sig_type=std_logic lab=nref_hi_9}
C {sg13g2_pr/rppd.sym} 320 320 0 0 {name=Rref_hi_10 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l_320_290 sig_type=std_logic lab=nref_hi_9}
C {lab_pin.sym} 320 350 0 0 {name=l_320_350 sig_type=std_logic lab=nref_hi_10}
C {sg13g2_pr/rppd.sym} 640 320 0 0 {name=Rref_hi_11 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l_640_290 sig_type=std_logic lab=nref_hi_10}
C {lab_pin.sym} 640 350 0 0 {name=l_640_350 sig_type=std_logic lab=nref_hi_11}
C {sg13g2_pr/rppd.sym} 960 320 0 0 {name=Rref_hi_12 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l_960_290 sig_type=std_logic lab=nref_hi_11}
C {lab_pin.sym} 960 350 0 0 {name=l_960_350 sig_type=std_logic lab=nref_hi_12}
C {sg13g2_pr/rppd.sym} 1280 320 0 0 {name=Rref_hi_13 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_1280_290 sig_type=std_logic lab=nref_hi_12}
C {lab_pin.sym} 1280 350 0 0 {name=l_1280_350 sig_type=std_logic lab=nref_hi_13}
C {sg13g2_pr/rppd.sym} 1600 320 0 0 {name=Rref_hi_14 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 290 0 0 {name=l_1600_290 sig_type=std_logic lab=nref_hi_13}
C {lab_pin.sym} 1600 350 0 0 {name=l_1600_350 sig_type=std_logic lab=ref_hi}
C {sg13g2_pr/rppd.sym} 1920 320 0 0 {name=Rref_lo_1 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l_1920_290 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 1920 350 0 0 {name=l_1920_350 sig_type=std_logic lab=nref_lo_1}
T {7 x 500 ohm, 2u wide} 1860 370 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 320 0 0 {name=Rref_lo_2 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 290 0 0 {name=l_2240_290 sig_type=std_logic lab=nref_lo_1}
C {lab_pin.sym} 2240 350 0 0 {name=l_2240_350 sig_type=std_logic lab=nref_lo_2}
C {sg13g2_pr/rppd.sym} 0 580 0 0 {name=Rref_lo_3 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 550 0 0 {name=l_0_550 sig_type=std_logic lab=nref_lo_2}
C {lab_pin.sym} 0 610 0 0 {name=l_0_610 sig_type=std_logic lab=nref_lo_3}
C {sg13g2_pr/rppd.sym} 320 580 0 0 {name=Rref_lo_4 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 550 0 0 {name=l_320_550 sig_type=std_logic lab=nref_lo_3}
C {lab_pin.sym} 320 610 0 0 {name=l_320_610 sig_type=std_logic lab=nref_lo_4}
C {sg13g2_pr/rppd.sym} 640 580 0 0 {name=Rref_lo_5 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 550 0 0 {name=l_640_550 sig_type=std_logic lab=nref_lo_4}
C {lab_pin.sym} 640 610 0 0 {name=l_640_610 sig_type=std_logic lab=nref_lo_5}
C {sg13g2_pr/rppd.sym} 960 580 0 0 {name=Rref_lo_6 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 550 0 0 {name=l_960_550 sig_type=std_logic lab=nref_lo_5}
C {lab_pin.sym} 960 610 0 0 {name=l_960_610 sig_type=std_logic lab=nref_lo_6}
C {sg13g2_pr/rppd.sym} 1280 580 0 0 {name=Rref_lo_7 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l_1280_550 sig_type=std_logic lab=nref_lo_6}
C {lab_pin.sym} 1280 610 0 0 {name=l_1280_610 sig_type=std_logic lab=ref_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 580 0 0 {name=Mstring model=sg13_lv_pmos w=8u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 610 0 0 {name=l_1620_610 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 1580 580 0 0 {name=l_1580_580 sig_type=std_logic lab=vstring}
C {lab_pin.sym} 1620 550 0 0 {name=l_1620_550 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 1620 580 0 0 {name=l_1620_580 sig_type=std_logic lab=vdd}
T {the string's one current, 12.5 uA} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 580 0 0 {name=Rrin_lo_1 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 550 0 0 {name=l_1920_550 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 1920 610 0 0 {name=l_1920_610 sig_type=std_logic lab=nrin_lo_1}
T {8 x 500 ohm, 2u wide} 1860 630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 580 0 0 {name=Rrin_lo_2 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 550 0 0 {name=l_2240_550 sig_type=std_logic lab=nrin_lo_1}
C {lab_pin.sym} 2240 610 0 0 {name=l_2240_610 sig_type=std_logic lab=nrin_lo_2}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=Rrin_lo_3 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l_0_810 sig_type=std_logic lab=nrin_lo_2}
C {lab_pin.sym} 0 870 0 0 {name=l_0_870 sig_type=std_logic lab=nrin_lo_3}
C {sg13g2_pr/rppd.sym} 320 840 0 0 {name=Rrin_lo_4 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 810 0 0 {name=l_320_810 sig_type=std_logic lab=nrin_lo_3}
C {lab_pin.sym} 320 870 0 0 {name=l_320_870 sig_type=std_logic lab=nrin_lo_4}
C {sg13g2_pr/rppd.sym} 640 840 0 0 {name=Rrin_lo_5 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=l_640_810 sig_type=std_logic lab=nrin_lo_4}
C {lab_pin.sym} 640 870 0 0 {name=l_640_870 sig_type=std_logic lab=nrin_lo_5}
C {sg13g2_pr/rppd.sym} 960 840 0 0 {name=Rrin_lo_6 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 810 0 0 {name=l_960_810 sig_type=std_logic lab=nrin_lo_5}
C {lab_pin.sym} 960 870 0 0 {name=l_960_870 sig_type=std_logic lab=nrin_lo_6}
C {sg13g2_pr/rppd.sym} 1280 840 0 0 {name=Rrin_lo_7 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_1280_810 sig_type=std_logic lab=nrin_lo_6}
C {lab_pin.sym} 1280 870 0 0 {name=l_1280_870 sig_type=std_logic lab=nrin_lo_7}
C {sg13g2_pr/rppd.sym} 1600 840 0 0 {name=Rrin_lo_8 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 810 0 0 {name=l_1600_810 sig_type=std_logic lab=nrin_lo_7}
C {lab_pin.sym} 1600 870 0 0 {name=l_1600_870 sig_type=std_logic lab=rin_lo}
C {sg13g2_pr/rppd.sym} 1920 840 0 0 {name=Rnlevel_1 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 810 0 0 {name=l_1920_810 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 1920 870 0 0 {name=l_1920_870 sig_type=std_logic lab=nnlevel_1}
T {10 x 2 kohm, 2u wide} 1860 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 840 0 0 {name=Rnlevel_2 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 810 0 0 {name=l_2240_810 sig_type=std_logic lab=nnlevel_1}
C {lab_pin.sym} 2240 870 0 0 {name=l_2240_870 sig_type=std_logic lab=nnlevel_2}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=Rnlevel_3 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l_0_1070 sig_type=std_logic lab=nnlevel_2}
C {lab_pin.sym} 0 1130 0 0 {name=l_0_1130 sig_type=std_logic lab=nnlevel_3}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=Rnlevel_4 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l_320_1070 sig_type=std_logic lab=nnlevel_3}
C {lab_pin.sym} 320 1130 0 0 {name=l_320_1130 sig_type=std_logic lab=nnlevel_4}
C {sg13g2_pr/rppd.sym} 640 1100 0 0 {name=Rnlevel_5 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l_640_1070 sig_type=std_logic lab=nnlevel_4}
C {lab_pin.sym} 640 1130 0 0 {name=l_640_1130 sig_type=std_logic lab=nnlevel_5}
C {sg13g2_pr/rppd.sym} 960 1100 0 0 {name=Rnlevel_6 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l_960_1070 sig_type=std_logic lab=nnlevel_5}
C {lab_pin.sym} 960 1130 0 0 {name=l_960_1130 sig_type=std_logic lab=nnlevel_6}
C {sg13g2_pr/rppd.sym} 1280 1100 0 0 {name=Rnlevel_7 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l_1280_1070 sig_type=std_logic lab=nnlevel_6}
C {lab_pin.sym} 1280 1130 0 0 {name=l_1280_1130 sig_type=std_logic lab=nnlevel_7}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=Rnlevel_8 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l_1600_1070 sig_type=std_logic lab=nnlevel_7}
C {lab_pin.sym} 1600 1130 0 0 {name=l_1600_1130 sig_type=std_logic lab=nnlevel_8}
C {sg13g2_pr/rppd.sym} 1920 1100 0 0 {name=Rnlevel_9 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 0 {name=l_1920_1070 sig_type=std_logic lab=nnlevel_8}
C {lab_pin.sym} 1920 1130 0 0 {name=l_1920_1130 sig_type=std_logic lab=nnlevel_9}
C {sg13g2_pr/rppd.sym} 2240 1100 0 0 {name=Rnlevel_10 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1070 0 0 {name=l_2240_1070 sig_type=std_logic lab=nnlevel_9}
C {lab_pin.sym} 2240 1130 0 0 {name=l_2240_1130 sig_type=std_logic lab=nlevel}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Mlevel model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l_20_1330 sig_type=std_logic lab=nlevel}
C {lab_pin.sym} -20 1360 0 0 {name=l_-20_1360 sig_type=std_logic lab=nlevel}
C {lab_pin.sym} 20 1390 0 0 {name=l_20_1390 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1360 0 0 {name=l_20_1360 sig_type=std_logic lab=vss}
T {near a replica finger's density} -60 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1360 0 0 {name=Mswap_rin_p_n0 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1330 0 0 {name=l_340_1330 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 300 1360 0 0 {name=l_300_1360 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 340 1390 0 0 {name=l_340_1390 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 340 1360 0 0 {name=l_340_1360 sig_type=std_logic lab=vss}
T {transmission gates, swap reverses step and target} 260 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1360 0 0 {name=Mswap_rin_p_p0 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1390 0 0 {name=l_660_1390 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 620 1360 0 0 {name=l_620_1360 sig_type=std_logic lab=swap}
C {lab_pin.sym} 660 1330 0 0 {name=l_660_1330 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 660 1360 0 0 {name=l_660_1360 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1360 0 0 {name=Mswap_rin_p_n1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l_980_1330 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 940 1360 0 0 {name=l_940_1360 sig_type=std_logic lab=swap}
C {lab_pin.sym} 980 1390 0 0 {name=l_980_1390 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 980 1360 0 0 {name=l_980_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1360 0 0 {name=Mswap_rin_p_p1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1390 0 0 {name=l_1300_1390 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1260 1360 0 0 {name=l_1260_1360 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1300 1330 0 0 {name=l_1300_1330 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 1300 1360 0 0 {name=l_1300_1360 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1360 0 0 {name=Mswap_rin_n_n0 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1330 0 0 {name=l_1620_1330 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1580 1360 0 0 {name=l_1580_1360 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1620 1390 0 0 {name=l_1620_1390 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 1620 1360 0 0 {name=l_1620_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1360 0 0 {name=Mswap_rin_n_p0 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1390 0 0 {name=l_1940_1390 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 1900 1360 0 0 {name=l_1900_1360 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1940 1330 0 0 {name=l_1940_1330 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 1940 1360 0 0 {name=l_1940_1360 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1360 0 0 {name=Mswap_rin_n_n1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1330 0 0 {name=l_2260_1330 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 2220 1360 0 0 {name=l_2220_1360 sig_type=std_logic lab=swap}
C {lab_pin.sym} 2260 1390 0 0 {name=l_2260_1390 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 2260 1360 0 0 {name=l_2260_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=Mswap_rin_n_p1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l_20_1650 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} -20 1620 0 0 {name=l_-20_1620 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 20 1590 0 0 {name=l_20_1590 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 20 1620 0 0 {name=l_20_1620 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1620 0 0 {name=Mswap_ref_p_n0 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1590 0 0 {name=l_340_1590 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 300 1620 0 0 {name=l_300_1620 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 340 1650 0 0 {name=l_340_1650 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 340 1620 0 0 {name=l_340_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1620 0 0 {name=Mswap_ref_p_p0 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1650 0 0 {name=l_660_1650 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 620 1620 0 0 {name=l_620_1620 sig_type=std_logic lab=swap}
C {lab_pin.sym} 660 1590 0 0 {name=l_660_1590 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 660 1620 0 0 {name=l_660_1620 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1620 0 0 {name=Mswap_ref_p_n1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1590 0 0 {name=l_980_1590 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 940 1620 0 0 {name=l_940_1620 sig_type=std_logic lab=swap}
C {lab_pin.sym} 980 1650 0 0 {name=l_980_1650 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 980 1620 0 0 {name=l_980_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1620 0 0 {name=Mswap_ref_p_p1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1650 0 0 {name=l_1300_1650 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 1260 1620 0 0 {name=l_1260_1620 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1300 1590 0 0 {name=l_1300_1590 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 1300 1620 0 0 {name=l_1300_1620 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1620 0 0 {name=Mswap_ref_n_n0 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 0 {name=l_1620_1590 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 1580 1620 0 0 {name=l_1580_1620 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1620 1650 0 0 {name=l_1620_1650 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 1620 1620 0 0 {name=l_1620_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1620 0 0 {name=Mswap_ref_n_p0 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1650 0 0 {name=l_1940_1650 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 1900 1620 0 0 {name=l_1900_1620 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1940 1590 0 0 {name=l_1940_1590 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 1940 1620 0 0 {name=l_1940_1620 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1620 0 0 {name=Mswap_ref_n_n1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1590 0 0 {name=l_2260_1590 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 2220 1620 0 0 {name=l_2220_1620 sig_type=std_logic lab=swap}
C {lab_pin.sym} 2260 1650 0 0 {name=l_2260_1650 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 2260 1620 0 0 {name=l_2260_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1880 0 0 {name=Mswap_ref_n_p1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1910 0 0 {name=l_20_1910 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} -20 1880 0 0 {name=l_-20_1880 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 20 1850 0 0 {name=l_20_1850 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 20 1880 0 0 {name=l_20_1880 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1880 0 0 {name=Minverter_n model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1850 0 0 {name=l_340_1850 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 300 1880 0 0 {name=l_300_1880 sig_type=std_logic lab=swap}
C {lab_pin.sym} 340 1910 0 0 {name=l_340_1910 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 1880 0 0 {name=l_340_1880 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1880 0 0 {name=Minverter_p model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1910 0 0 {name=l_660_1910 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 620 1880 0 0 {name=l_620_1880 sig_type=std_logic lab=swap}
C {lab_pin.sym} 660 1850 0 0 {name=l_660_1850 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1880 0 0 {name=l_660_1880 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 960 1880 0 0 {name=Cw_ref_hi model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 1850 0 0 {name=l_960_1850 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 960 1910 0 0 {name=l_960_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1880 0 0 {name=Cw_ref_lo model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 1850 0 0 {name=l_1280_1850 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 1280 1910 0 0 {name=l_1280_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1880 0 0 {name=Cw_rin_hi model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 1850 0 0 {name=l_1600_1850 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 1600 1910 0 0 {name=l_1600_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 1880 0 0 {name=Cw_rin_lo model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 1850 0 0 {name=l_1920_1850 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 1920 1910 0 0 {name=l_1920_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1880 0 0 {name=Cw_rin_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2240 1850 0 0 {name=l_2240_1850 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 2240 1910 0 0 {name=l_2240_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2140 0 0 {name=Cw_rin_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2110 0 0 {name=l_0_2110 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 0 2170 0 0 {name=l_0_2170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2140 0 0 {name=Cw_ref_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 2110 0 0 {name=l_320_2110 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 320 2170 0 0 {name=l_320_2170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2140 0 0 {name=Cw_ref_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 2110 0 0 {name=l_640_2110 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 640 2170 0 0 {name=l_640_2170 sig_type=std_logic lab=vss}
