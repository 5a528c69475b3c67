v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------
* cal_ref.sch         Step and target ladders, typed by typed_cells.tcl
* ----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -120 0 0 {name=p_rin_p lab=rin_p}
C {devices/iopin.sym} 120 -120 0 0 {name=p_rin_n lab=rin_n}
C {devices/ipin.sym} 240 -120 0 0 {name=p_rout_p lab=rout_p}
C {devices/ipin.sym} 360 -120 0 0 {name=p_rout_n lab=rout_n}
C {devices/iopin.sym} 480 -120 0 0 {name=p_ref_p lab=ref_p}
C {devices/iopin.sym} 600 -120 0 0 {name=p_ref_n lab=ref_n}
C {devices/iopin.sym} 720 -120 0 0 {name=p_cmp_p lab=cmp_p}
C {devices/iopin.sym} 840 -120 0 0 {name=p_cmp_n lab=cmp_n}
C {devices/iopin.sym} 960 -120 0 0 {name=p_vlevel lab=vlevel}
C {devices/iopin.sym} 1080 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mlevel model=sg13_lv_nmos w=20u l=0.13u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_20_30 sig_type=std_logic lab=vlevel}
C {lab_pin.sym} -20 60 0 0 {name=l_-20_60 sig_type=std_logic lab=vlevel}
C {lab_pin.sym} 20 90 0 0 {name=l_20_90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l_20_60 sig_type=std_logic lab=vss}
T {M1 density, Mb copy sets the step level} -60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 320 60 0 0 {name=Rlevel model=rppd body=vss w=0.5u l=47u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 30 0 0 {name=l_320_30 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 320 90 0 0 {name=l_320_90 sig_type=std_logic lab=vlevel}
T {0.15 V tail headroom above Mlevel Vgs} 260 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 60 0 0 {name=Rstep model=rppd body=vss w=0.5u l=30.9u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l_640_30 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 640 90 0 0 {name=l_640_90 sig_type=std_logic lab=rin_n}
T {16 k, 100 mV at 6.25 uA} 580 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 60 0 0 {name=Rcommon_p model=rppd body=vss w=1u l=15.2u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 30 0 0 {name=l_960_30 sig_type=std_logic lab=rout_p}
C {lab_pin.sym} 960 90 0 0 {name=l_960_90 sig_type=std_logic lab=ref_p}
T {4 k from each output} 900 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 60 0 0 {name=Rcommon_n model=rppd body=vss w=1u l=15.2u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l_1280_30 sig_type=std_logic lab=rout_n}
C {lab_pin.sym} 1280 90 0 0 {name=l_1280_90 sig_type=std_logic lab=ref_p}
C {sg13g2_pr/rppd.sym} 1600 60 0 0 {name=Rtarget model=rppd body=vss w=0.5u l=31.3u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 30 0 0 {name=l_1600_30 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 1600 90 0 0 {name=l_1600_90 sig_type=std_logic lab=ref_n}
T {16.2 k, sets the calibrated gain} 1540 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1920 60 0 0 {name=Rshift_p model=rppd body=vss w=0.5u l=19.5u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 30 0 0 {name=l_1920_30 sig_type=std_logic lab=rout_p}
C {lab_pin.sym} 1920 90 0 0 {name=l_1920_90 sig_type=std_logic lab=cmp_p}
T {10.1 k, (Rtarget + Rcommon)/2, so cmp_p meets ref_p at balance} 1860 110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2240 60 0 0 {name=Rshift_n model=rppd body=vss w=0.5u l=19.5u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 30 0 0 {name=l_2240_30 sig_type=std_logic lab=rout_n}
C {lab_pin.sym} 2240 90 0 0 {name=l_2240_90 sig_type=std_logic lab=cmp_n}
C {sg13g2_pr/cap_cpara.sym} 0 320 0 0 {name=Cw_rin_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 290 0 0 {name=l_0_290 sig_type=std_logic lab=rin_p}
C {lab_pin.sym} 0 350 0 0 {name=l_0_350 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 320 0 0 {name=Cw_rin_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 290 0 0 {name=l_320_290 sig_type=std_logic lab=rin_n}
C {lab_pin.sym} 320 350 0 0 {name=l_320_350 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 320 0 0 {name=Cw_ref_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 290 0 0 {name=l_640_290 sig_type=std_logic lab=ref_p}
C {lab_pin.sym} 640 350 0 0 {name=l_640_350 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 320 0 0 {name=Cw_ref_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 290 0 0 {name=l_960_290 sig_type=std_logic lab=ref_n}
C {lab_pin.sym} 960 350 0 0 {name=l_960_350 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 320 0 0 {name=Cw_cmp_p model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_1280_290 sig_type=std_logic lab=cmp_p}
C {lab_pin.sym} 1280 350 0 0 {name=l_1280_350 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 320 0 0 {name=Cw_cmp_n model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 290 0 0 {name=l_1600_290 sig_type=std_logic lab=cmp_n}
C {lab_pin.sym} 1600 350 0 0 {name=l_1600_350 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 320 0 0 {name=Cw_vlevel model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1920 290 0 0 {name=l_1920_290 sig_type=std_logic lab=vlevel}
C {lab_pin.sym} 1920 350 0 0 {name=l_1920_350 sig_type=std_logic lab=vss}
