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
T {15 x 500 ohm, 2u wide} 1860 370 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1280 610 0 0 {name=l_1280_610 sig_type=std_logic lab=nref_lo_7}
C {sg13g2_pr/rppd.sym} 1600 580 0 0 {name=Rref_lo_8 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 550 0 0 {name=l_1600_550 sig_type=std_logic lab=nref_lo_7}
C {lab_pin.sym} 1600 610 0 0 {name=l_1600_610 sig_type=std_logic lab=nref_lo_8}
C {sg13g2_pr/rppd.sym} 1920 580 0 0 {name=Rref_lo_9 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 550 0 0 {name=l_1920_550 sig_type=std_logic lab=nref_lo_8}
C {lab_pin.sym} 1920 610 0 0 {name=l_1920_610 sig_type=std_logic lab=nref_lo_9}
C {sg13g2_pr/rppd.sym} 2240 580 0 0 {name=Rref_lo_10 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 550 0 0 {name=l_2240_550 sig_type=std_logic lab=nref_lo_9}
C {lab_pin.sym} 2240 610 0 0 {name=l_2240_610 sig_type=std_logic lab=nref_lo_10}
C {sg13g2_pr/rppd.sym} 0 840 0 0 {name=Rref_lo_11 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l_0_810 sig_type=std_logic lab=nref_lo_10}
C {lab_pin.sym} 0 870 0 0 {name=l_0_870 sig_type=std_logic lab=nref_lo_11}
C {sg13g2_pr/rppd.sym} 320 840 0 0 {name=Rref_lo_12 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 810 0 0 {name=l_320_810 sig_type=std_logic lab=nref_lo_11}
C {lab_pin.sym} 320 870 0 0 {name=l_320_870 sig_type=std_logic lab=nref_lo_12}
C {sg13g2_pr/rppd.sym} 640 840 0 0 {name=Rref_lo_13 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 810 0 0 {name=l_640_810 sig_type=std_logic lab=nref_lo_12}
C {lab_pin.sym} 640 870 0 0 {name=l_640_870 sig_type=std_logic lab=nref_lo_13}
C {sg13g2_pr/rppd.sym} 960 840 0 0 {name=Rref_lo_14 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 810 0 0 {name=l_960_810 sig_type=std_logic lab=nref_lo_13}
C {lab_pin.sym} 960 870 0 0 {name=l_960_870 sig_type=std_logic lab=nref_lo_14}
C {sg13g2_pr/rppd.sym} 1280 840 0 0 {name=Rref_lo_15 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_1280_810 sig_type=std_logic lab=nref_lo_14}
C {lab_pin.sym} 1280 870 0 0 {name=l_1280_870 sig_type=std_logic lab=ref_lo}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 840 0 0 {name=Mstring model=sg13_lv_pmos w=8u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l_1620_870 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 1580 840 0 0 {name=l_1580_840 sig_type=std_logic lab=vstring}
C {lab_pin.sym} 1620 810 0 0 {name=l_1620_810 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 1620 840 0 0 {name=l_1620_840 sig_type=std_logic lab=vdd}
T {the string's one current, 12.5 uA} 1540 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 840 0 0 {name=Rrin_lo_1 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 810 0 0 {name=l_1920_810 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 1920 870 0 0 {name=l_1920_870 sig_type=std_logic lab=nrin_lo_1}
T {16 x 500 ohm, 2u wide} 1860 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 840 0 0 {name=Rrin_lo_2 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 810 0 0 {name=l_2240_810 sig_type=std_logic lab=nrin_lo_1}
C {lab_pin.sym} 2240 870 0 0 {name=l_2240_870 sig_type=std_logic lab=nrin_lo_2}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=Rrin_lo_3 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l_0_1070 sig_type=std_logic lab=nrin_lo_2}
C {lab_pin.sym} 0 1130 0 0 {name=l_0_1130 sig_type=std_logic lab=nrin_lo_3}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=Rrin_lo_4 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l_320_1070 sig_type=std_logic lab=nrin_lo_3}
C {lab_pin.sym} 320 1130 0 0 {name=l_320_1130 sig_type=std_logic lab=nrin_lo_4}
C {sg13g2_pr/rppd.sym} 640 1100 0 0 {name=Rrin_lo_5 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l_640_1070 sig_type=std_logic lab=nrin_lo_4}
C {lab_pin.sym} 640 1130 0 0 {name=l_640_1130 sig_type=std_logic lab=nrin_lo_5}
C {sg13g2_pr/rppd.sym} 960 1100 0 0 {name=Rrin_lo_6 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l_960_1070 sig_type=std_logic lab=nrin_lo_5}
C {lab_pin.sym} 960 1130 0 0 {name=l_960_1130 sig_type=std_logic lab=nrin_lo_6}
C {sg13g2_pr/rppd.sym} 1280 1100 0 0 {name=Rrin_lo_7 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l_1280_1070 sig_type=std_logic lab=nrin_lo_6}
C {lab_pin.sym} 1280 1130 0 0 {name=l_1280_1130 sig_type=std_logic lab=nrin_lo_7}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=Rrin_lo_8 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l_1600_1070 sig_type=std_logic lab=nrin_lo_7}
C {lab_pin.sym} 1600 1130 0 0 {name=l_1600_1130 sig_type=std_logic lab=nrin_lo_8}
C {sg13g2_pr/rppd.sym} 1920 1100 0 0 {name=Rrin_lo_9 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 0 {name=l_1920_1070 sig_type=std_logic lab=nrin_lo_8}
C {lab_pin.sym} 1920 1130 0 0 {name=l_1920_1130 sig_type=std_logic lab=nrin_lo_9}
C {sg13g2_pr/rppd.sym} 2240 1100 0 0 {name=Rrin_lo_10 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1070 0 0 {name=l_2240_1070 sig_type=std_logic lab=nrin_lo_9}
C {lab_pin.sym} 2240 1130 0 0 {name=l_2240_1130 sig_type=std_logic lab=nrin_lo_10}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=Rrin_lo_11 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l_0_1330 sig_type=std_logic lab=nrin_lo_10}
C {lab_pin.sym} 0 1390 0 0 {name=l_0_1390 sig_type=std_logic lab=nrin_lo_11}
C {sg13g2_pr/rppd.sym} 320 1360 0 0 {name=Rrin_lo_12 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l_320_1330 sig_type=std_logic lab=nrin_lo_11}
C {lab_pin.sym} 320 1390 0 0 {name=l_320_1390 sig_type=std_logic lab=nrin_lo_12}
C {sg13g2_pr/rppd.sym} 640 1360 0 0 {name=Rrin_lo_13 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1330 0 0 {name=l_640_1330 sig_type=std_logic lab=nrin_lo_12}
C {lab_pin.sym} 640 1390 0 0 {name=l_640_1390 sig_type=std_logic lab=nrin_lo_13}
C {sg13g2_pr/rppd.sym} 960 1360 0 0 {name=Rrin_lo_14 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1330 0 0 {name=l_960_1330 sig_type=std_logic lab=nrin_lo_13}
C {lab_pin.sym} 960 1390 0 0 {name=l_960_1390 sig_type=std_logic lab=nrin_lo_14}
C {sg13g2_pr/rppd.sym} 1280 1360 0 0 {name=Rrin_lo_15 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l_1280_1330 sig_type=std_logic lab=nrin_lo_14}
C {lab_pin.sym} 1280 1390 0 0 {name=l_1280_1390 sig_type=std_logic lab=nrin_lo_15}
C {sg13g2_pr/rppd.sym} 1600 1360 0 0 {name=Rrin_lo_16 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1330 0 0 {name=l_1600_1330 sig_type=std_logic lab=nrin_lo_15}
C {lab_pin.sym} 1600 1390 0 0 {name=l_1600_1390 sig_type=std_logic lab=rin_lo}
C {sg13g2_pr/rppd.sym} 1920 1360 0 0 {name=Rnlevel_1 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1330 0 0 {name=l_1920_1330 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 1920 1390 0 0 {name=l_1920_1390 sig_type=std_logic lab=nnlevel_1}
T {13 x 2 kohm, 2u wide} 1860 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 1360 0 0 {name=Rnlevel_2 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1330 0 0 {name=l_2240_1330 sig_type=std_logic lab=nnlevel_1}
C {lab_pin.sym} 2240 1390 0 0 {name=l_2240_1390 sig_type=std_logic lab=nnlevel_2}
C {sg13g2_pr/rppd.sym} 0 1620 0 0 {name=Rnlevel_3 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1590 0 0 {name=l_0_1590 sig_type=std_logic lab=nnlevel_2}
C {lab_pin.sym} 0 1650 0 0 {name=l_0_1650 sig_type=std_logic lab=nnlevel_3}
C {sg13g2_pr/rppd.sym} 320 1620 0 0 {name=Rnlevel_4 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=l_320_1590 sig_type=std_logic lab=nnlevel_3}
C {lab_pin.sym} 320 1650 0 0 {name=l_320_1650 sig_type=std_logic lab=nnlevel_4}
C {sg13g2_pr/rppd.sym} 640 1620 0 0 {name=Rnlevel_5 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1590 0 0 {name=l_640_1590 sig_type=std_logic lab=nnlevel_4}
C {lab_pin.sym} 640 1650 0 0 {name=l_640_1650 sig_type=std_logic lab=nnlevel_5}
C {sg13g2_pr/rppd.sym} 960 1620 0 0 {name=Rnlevel_6 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1590 0 0 {name=l_960_1590 sig_type=std_logic lab=nnlevel_5}
C {lab_pin.sym} 960 1650 0 0 {name=l_960_1650 sig_type=std_logic lab=nnlevel_6}
C {sg13g2_pr/rppd.sym} 1280 1620 0 0 {name=Rnlevel_7 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 0 {name=l_1280_1590 sig_type=std_logic lab=nnlevel_6}
C {lab_pin.sym} 1280 1650 0 0 {name=l_1280_1650 sig_type=std_logic lab=nnlevel_7}
C {sg13g2_pr/rppd.sym} 1600 1620 0 0 {name=Rnlevel_8 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1590 0 0 {name=l_1600_1590 sig_type=std_logic lab=nnlevel_7}
C {lab_pin.sym} 1600 1650 0 0 {name=l_1600_1650 sig_type=std_logic lab=nnlevel_8}
C {sg13g2_pr/rppd.sym} 1920 1620 0 0 {name=Rnlevel_9 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1590 0 0 {name=l_1920_1590 sig_type=std_logic lab=nnlevel_8}
C {lab_pin.sym} 1920 1650 0 0 {name=l_1920_1650 sig_type=std_logic lab=nnlevel_9}
C {sg13g2_pr/rppd.sym} 2240 1620 0 0 {name=Rnlevel_10 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1590 0 0 {name=l_2240_1590 sig_type=std_logic lab=nnlevel_9}
C {lab_pin.sym} 2240 1650 0 0 {name=l_2240_1650 sig_type=std_logic lab=nnlevel_10}
C {sg13g2_pr/rppd.sym} 0 1880 0 0 {name=Rnlevel_11 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1850 0 0 {name=l_0_1850 sig_type=std_logic lab=nnlevel_10}
C {lab_pin.sym} 0 1910 0 0 {name=l_0_1910 sig_type=std_logic lab=nnlevel_11}
C {sg13g2_pr/rppd.sym} 320 1880 0 0 {name=Rnlevel_12 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1850 0 0 {name=l_320_1850 sig_type=std_logic lab=nnlevel_11}
C {lab_pin.sym} 320 1910 0 0 {name=l_320_1910 sig_type=std_logic lab=nnlevel_12}
C {sg13g2_pr/rppd.sym} 640 1880 0 0 {name=Rnlevel_13 model=rppd body=vss w=2u l=15u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1850 0 0 {name=l_640_1850 sig_type=std_logic lab=nnlevel_12}
C {lab_pin.sym} 640 1910 0 0 {name=l_640_1910 sig_type=std_logic lab=nlevel}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1880 0 0 {name=Mlevel model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1850 0 0 {name=l_980_1850 sig_type=std_logic lab=nlevel}
C {lab_pin.sym} 940 1880 0 0 {name=l_940_1880 sig_type=std_logic lab=nlevel}
C {lab_pin.sym} 980 1910 0 0 {name=l_980_1910 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1880 0 0 {name=l_980_1880 sig_type=std_logic lab=vss}
T {near a replica finger's density} 900 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1880 0 0 {name=Mswap_rin_p_n0 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1850 0 0 {name=l_1300_1850 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1260 1880 0 0 {name=l_1260_1880 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1300 1910 0 0 {name=l_1300_1910 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 1300 1880 0 0 {name=l_1300_1880 sig_type=std_logic lab=vss}
T {transmission gates, swap reverses step and target} 1220 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1880 0 0 {name=Mswap_rin_p_p0 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1910 0 0 {name=l_1620_1910 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1580 1880 0 0 {name=l_1580_1880 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1620 1850 0 0 {name=l_1620_1850 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 1620 1880 0 0 {name=l_1620_1880 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1880 0 0 {name=Mswap_rin_p_n1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1850 0 0 {name=l_1940_1850 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 1900 1880 0 0 {name=l_1900_1880 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1940 1910 0 0 {name=l_1940_1910 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 1940 1880 0 0 {name=l_1940_1880 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1880 0 0 {name=Mswap_rin_p_p1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1910 0 0 {name=l_2260_1910 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 2220 1880 0 0 {name=l_2220_1880 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 2260 1850 0 0 {name=l_2260_1850 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 2260 1880 0 0 {name=l_2260_1880 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=Mswap_rin_n_n0 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l_20_2110 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} -20 2140 0 0 {name=l_-20_2140 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 20 2170 0 0 {name=l_20_2170 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 20 2140 0 0 {name=l_20_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2140 0 0 {name=Mswap_rin_n_p0 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 2170 0 0 {name=l_340_2170 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 300 2140 0 0 {name=l_300_2140 sig_type=std_logic lab=swap}
C {lab_pin.sym} 340 2110 0 0 {name=l_340_2110 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 340 2140 0 0 {name=l_340_2140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2140 0 0 {name=Mswap_rin_n_n1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 2110 0 0 {name=l_660_2110 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 620 2140 0 0 {name=l_620_2140 sig_type=std_logic lab=swap}
C {lab_pin.sym} 660 2170 0 0 {name=l_660_2170 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 660 2140 0 0 {name=l_660_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2140 0 0 {name=Mswap_rin_n_p1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2170 0 0 {name=l_980_2170 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 940 2140 0 0 {name=l_940_2140 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 980 2110 0 0 {name=l_980_2110 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 980 2140 0 0 {name=l_980_2140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2140 0 0 {name=Mswap_ref_p_n0 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2110 0 0 {name=l_1300_2110 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 1260 2140 0 0 {name=l_1260_2140 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1300 2170 0 0 {name=l_1300_2170 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 1300 2140 0 0 {name=l_1300_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2140 0 0 {name=Mswap_ref_p_p0 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2170 0 0 {name=l_1620_2170 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 1580 2140 0 0 {name=l_1580_2140 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1620 2110 0 0 {name=l_1620_2110 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 1620 2140 0 0 {name=l_1620_2140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2140 0 0 {name=Mswap_ref_p_n1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 2110 0 0 {name=l_1940_2110 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 1900 2140 0 0 {name=l_1900_2140 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1940 2170 0 0 {name=l_1940_2170 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 1940 2140 0 0 {name=l_1940_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2140 0 0 {name=Mswap_ref_p_p1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 2170 0 0 {name=l_2260_2170 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 2220 2140 0 0 {name=l_2220_2140 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 2260 2110 0 0 {name=l_2260_2110 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 2260 2140 0 0 {name=l_2260_2140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mswap_ref_n_n0 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 0 {name=l_20_2370 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} -20 2400 0 0 {name=l_-20_2400 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 20 2430 0 0 {name=l_20_2430 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 20 2400 0 0 {name=l_20_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=Mswap_ref_n_p0 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 2430 0 0 {name=l_340_2430 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 300 2400 0 0 {name=l_300_2400 sig_type=std_logic lab=swap}
C {lab_pin.sym} 340 2370 0 0 {name=l_340_2370 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 340 2400 0 0 {name=l_340_2400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2400 0 0 {name=Mswap_ref_n_n1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 2370 0 0 {name=l_660_2370 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 620 2400 0 0 {name=l_620_2400 sig_type=std_logic lab=swap}
C {lab_pin.sym} 660 2430 0 0 {name=l_660_2430 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 660 2400 0 0 {name=l_660_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=Mswap_ref_n_p1 model=sg13_lv_pmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2430 0 0 {name=l_980_2430 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 940 2400 0 0 {name=l_940_2400 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 980 2370 0 0 {name=l_980_2370 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 980 2400 0 0 {name=l_980_2400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2400 0 0 {name=Minverter_n model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2370 0 0 {name=l_1300_2370 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1260 2400 0 0 {name=l_1260_2400 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1300 2430 0 0 {name=l_1300_2430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2400 0 0 {name=l_1300_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=Minverter_p model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l_1620_2430 sig_type=std_logic lab=swap_b}
C {lab_pin.sym} 1580 2400 0 0 {name=l_1580_2400 sig_type=std_logic lab=swap}
C {lab_pin.sym} 1620 2370 0 0 {name=l_1620_2370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 2400 0 0 {name=l_1620_2400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 1920 2400 0 0 {name=Cw_ref_hi model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 2370 0 0 {name=l_1920_2370 sig_type=std_logic lab=ref_hi}
C {lab_pin.sym} 1920 2430 0 0 {name=l_1920_2430 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 2400 0 0 {name=Cw_ref_lo model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 2370 0 0 {name=l_2240_2370 sig_type=std_logic lab=ref_lo}
C {lab_pin.sym} 2240 2430 0 0 {name=l_2240_2430 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2660 0 0 {name=Cw_rin_hi model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 2630 0 0 {name=l_0_2630 sig_type=std_logic lab=rin_hi}
C {lab_pin.sym} 0 2690 0 0 {name=l_0_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2660 0 0 {name=Cw_rin_lo model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 2630 0 0 {name=l_320_2630 sig_type=std_logic lab=rin_lo}
C {lab_pin.sym} 320 2690 0 0 {name=l_320_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2660 0 0 {name=Cw_rin_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 2630 0 0 {name=l_640_2630 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 640 2690 0 0 {name=l_640_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2660 0 0 {name=Cw_rin_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 2630 0 0 {name=l_960_2630 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 960 2690 0 0 {name=l_960_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2660 0 0 {name=Cw_ref_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 0 {name=l_1280_2630 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 1280 2690 0 0 {name=l_1280_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2660 0 0 {name=Cw_ref_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 2630 0 0 {name=l_1600_2630 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 1600 2690 0 0 {name=l_1600_2690 sig_type=std_logic lab=vss}
