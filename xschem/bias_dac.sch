v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------
* bias_dac.sch        Bias mirror and 5-bit DAC, typed by typed_cells.tcl
* ----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p_iref lab=iref}
C {devices/ipin.sym} 120 -120 0 0 {name=p_code4 lab=code4}
C {devices/ipin.sym} 240 -120 0 0 {name=p_code3 lab=code3}
C {devices/ipin.sym} 360 -120 0 0 {name=p_code2 lab=code2}
C {devices/ipin.sym} 480 -120 0 0 {name=p_code1 lab=code1}
C {devices/ipin.sym} 600 -120 0 0 {name=p_code0 lab=code0}
C {devices/ipin.sym} 720 -120 0 0 {name=p_cal_en lab=cal_en}
C {devices/opin.sym} 840 -120 0 0 {name=p_vbias lab=vbias}
C {devices/opin.sym} 960 -120 0 0 {name=p_vcas lab=vcas}
C {devices/iopin.sym} 1080 -120 0 0 {name=p_nmb lab=nmb}
C {devices/opin.sym} 1200 -120 0 0 {name=p_tail_p lab=tail_p}
C {devices/opin.sym} 1320 -120 0 0 {name=p_tail_n lab=tail_n}
C {devices/opin.sym} 1440 -120 0 0 {name=p_icmp lab=icmp}
C {devices/opin.sym} 1560 -120 0 0 {name=p_rcas lab=rcas}
C {devices/opin.sym} 1680 -120 0 0 {name=p_vstring lab=vstring}
C {devices/iopin.sym} 1800 -120 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 1920 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mreference model=sg13_lv_nmos w=32u l=1u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_20_30 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 60 0 0 {name=l_-20_60 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 90 0 0 {name=l_20_90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l_20_60 sig_type=std_logic lab=vss}
T {8 DAC units carry iref, 6.25 uA each} -60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=Mreference_cascode model=sg13_lv_nmos w=32u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 340 30 0 0 {name=l_340_30 sig_type=std_logic lab=iref}
C {lab_pin.sym} 300 60 0 0 {name=l_300_60 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 340 90 0 0 {name=l_340_90 sig_type=std_logic lab=nref}
C {lab_pin.sym} 340 60 0 0 {name=l_340_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 640 60 0 0 {name=Rcascode_bias model=rppd body=vss w=0.5u l=40u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 30 0 0 {name=l_640_30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 90 0 0 {name=l_640_90 sig_type=std_logic lab=vcn}
T {about 10 uA into the cascode bias diode} 580 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 60 0 0 {name=Mcascode_bias model=sg13_lv_nmos w=1u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 30 0 0 {name=l_980_30 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 940 60 0 0 {name=l_940_60 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 90 0 0 {name=l_980_90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 60 0 0 {name=l_980_60 sig_type=std_logic lab=vss}
T {long and narrow so vcn clears the sinks} 900 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 60 0 0 {name=Msink4 model=sg13_lv_nmos w=64u l=1u ng=16 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l_1300_30 sig_type=std_logic lab=nsink4}
C {lab_pin.sym} 1260 60 0 0 {name=l_1260_60 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1300 90 0 0 {name=l_1300_90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 60 0 0 {name=l_1300_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=Mcascode4 model=sg13_lv_nmos w=64u l=0.5u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l_1620_30 sig_type=std_logic lab=nswitch4}
C {lab_pin.sym} 1580 60 0 0 {name=l_1580_60 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1620 90 0 0 {name=l_1620_90 sig_type=std_logic lab=nsink4}
C {lab_pin.sym} 1620 60 0 0 {name=l_1620_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 60 0 0 {name=Mswitch4 model=sg13_lv_nmos w=16u l=0.13u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l_1940_30 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1900 60 0 0 {name=l_1900_60 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1940 90 0 0 {name=l_1940_90 sig_type=std_logic lab=nswitch4}
C {lab_pin.sym} 1940 60 0 0 {name=l_1940_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 0 {name=Msink3 model=sg13_lv_nmos w=32u l=1u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l_2260_30 sig_type=std_logic lab=nsink3}
C {lab_pin.sym} 2220 60 0 0 {name=l_2220_60 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2260 90 0 0 {name=l_2260_90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 60 0 0 {name=l_2260_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mcascode3 model=sg13_lv_nmos w=32u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_20_290 sig_type=std_logic lab=nswitch3}
C {lab_pin.sym} -20 320 0 0 {name=l_-20_320 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 350 0 0 {name=l_20_350 sig_type=std_logic lab=nsink3}
C {lab_pin.sym} 20 320 0 0 {name=l_20_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=Mswitch3 model=sg13_lv_nmos w=8u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l_340_290 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 300 320 0 0 {name=l_300_320 sig_type=std_logic lab=code3}
C {lab_pin.sym} 340 350 0 0 {name=l_340_350 sig_type=std_logic lab=nswitch3}
C {lab_pin.sym} 340 320 0 0 {name=l_340_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=Msink2 model=sg13_lv_nmos w=16u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l_660_290 sig_type=std_logic lab=nsink2}
C {lab_pin.sym} 620 320 0 0 {name=l_620_320 sig_type=std_logic lab=iref}
C {lab_pin.sym} 660 350 0 0 {name=l_660_350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 320 0 0 {name=l_660_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=Mcascode2 model=sg13_lv_nmos w=16u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l_980_290 sig_type=std_logic lab=nswitch2}
C {lab_pin.sym} 940 320 0 0 {name=l_940_320 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 350 0 0 {name=l_980_350 sig_type=std_logic lab=nsink2}
C {lab_pin.sym} 980 320 0 0 {name=l_980_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 320 0 0 {name=Mswitch2 model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l_1300_290 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1260 320 0 0 {name=l_1260_320 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1300 350 0 0 {name=l_1300_350 sig_type=std_logic lab=nswitch2}
C {lab_pin.sym} 1300 320 0 0 {name=l_1300_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=Msink1 model=sg13_lv_nmos w=8u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l_1620_290 sig_type=std_logic lab=nsink1}
C {lab_pin.sym} 1580 320 0 0 {name=l_1580_320 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 350 0 0 {name=l_1620_350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l_1620_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 320 0 0 {name=Mcascode1 model=sg13_lv_nmos w=8u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l_1940_290 sig_type=std_logic lab=nswitch1}
C {lab_pin.sym} 1900 320 0 0 {name=l_1900_320 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1940 350 0 0 {name=l_1940_350 sig_type=std_logic lab=nsink1}
C {lab_pin.sym} 1940 320 0 0 {name=l_1940_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 320 0 0 {name=Mswitch1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l_2260_290 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2220 320 0 0 {name=l_2220_320 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2260 350 0 0 {name=l_2260_350 sig_type=std_logic lab=nswitch1}
C {lab_pin.sym} 2260 320 0 0 {name=l_2260_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=Msink0 model=sg13_lv_nmos w=4u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_20_550 sig_type=std_logic lab=nsink0}
C {lab_pin.sym} -20 580 0 0 {name=l_-20_580 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 610 0 0 {name=l_20_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l_20_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 580 0 0 {name=Mcascode0 model=sg13_lv_nmos w=4u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l_340_550 sig_type=std_logic lab=nswitch0}
C {lab_pin.sym} 300 580 0 0 {name=l_300_580 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 340 610 0 0 {name=l_340_610 sig_type=std_logic lab=nsink0}
C {lab_pin.sym} 340 580 0 0 {name=l_340_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 580 0 0 {name=Mswitch0 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l_660_550 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 620 580 0 0 {name=l_620_580 sig_type=std_logic lab=code0}
C {lab_pin.sym} 660 610 0 0 {name=l_660_610 sig_type=std_logic lab=nswitch0}
C {lab_pin.sym} 660 580 0 0 {name=l_660_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 580 0 0 {name=Msink_base model=sg13_lv_nmos w=42u l=1u ng=11 m=1 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l_980_550 sig_type=std_logic lab=nsink_base}
C {lab_pin.sym} 940 580 0 0 {name=l_940_580 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 610 0 0 {name=l_980_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 580 0 0 {name=l_980_580 sig_type=std_logic lab=vss}
T {10.5 units set code 0 at 0.45 of typical} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 580 0 0 {name=Mcascode_base model=sg13_lv_nmos w=42u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l_1300_550 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1260 580 0 0 {name=l_1260_580 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1300 610 0 0 {name=l_1300_610 sig_type=std_logic lab=nsink_base}
C {lab_pin.sym} 1300 580 0 0 {name=l_1300_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 580 0 0 {name=Msink_comparator model=sg13_lv_nmos w=32u l=1u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l_1620_550 sig_type=std_logic lab=nsink_comparator}
C {lab_pin.sym} 1580 580 0 0 {name=l_1580_580 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 610 0 0 {name=l_1620_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 580 0 0 {name=l_1620_580 sig_type=std_logic lab=vss}
T {50 uA comparator bias} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 580 0 0 {name=Mcascode_comparator model=sg13_lv_nmos w=32u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 550 0 0 {name=l_1940_550 sig_type=std_logic lab=nswitch_comparator}
C {lab_pin.sym} 1900 580 0 0 {name=l_1900_580 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1940 610 0 0 {name=l_1940_610 sig_type=std_logic lab=nsink_comparator}
C {lab_pin.sym} 1940 580 0 0 {name=l_1940_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 580 0 0 {name=Mswitch_comparator model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 550 0 0 {name=l_2260_550 sig_type=std_logic lab=icmp}
C {lab_pin.sym} 2220 580 0 0 {name=l_2220_580 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 2260 610 0 0 {name=l_2260_610 sig_type=std_logic lab=nswitch_comparator}
C {lab_pin.sym} 2260 580 0 0 {name=l_2260_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=Msink_string model=sg13_lv_nmos w=8u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l_20_810 sig_type=std_logic lab=nsink_string}
C {lab_pin.sym} -20 840 0 0 {name=l_-20_840 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 870 0 0 {name=l_20_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l_20_840 sig_type=std_logic lab=vss}
T {12.5 uA, the one current of the cal_ref string} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=Mcascode_string model=sg13_lv_nmos w=8u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l_340_810 sig_type=std_logic lab=nswitch_string}
C {lab_pin.sym} 300 840 0 0 {name=l_300_840 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 340 870 0 0 {name=l_340_870 sig_type=std_logic lab=nsink_string}
C {lab_pin.sym} 340 840 0 0 {name=l_340_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 840 0 0 {name=Mswitch_string model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l_660_810 sig_type=std_logic lab=vstring}
C {lab_pin.sym} 620 840 0 0 {name=l_620_840 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 660 870 0 0 {name=l_660_870 sig_type=std_logic lab=nswitch_string}
C {lab_pin.sym} 660 840 0 0 {name=l_660_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 960 840 0 0 {name=Rcopy_1 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 810 0 0 {name=l_960_810 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 870 0 0 {name=l_960_870 sig_type=std_logic lab=ncopy_1}
T {29 x 500 ohm, copy of the string above its source} 900 890 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1280 840 0 0 {name=Rcopy_2 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_1280_810 sig_type=std_logic lab=ncopy_1}
C {lab_pin.sym} 1280 870 0 0 {name=l_1280_870 sig_type=std_logic lab=ncopy_2}
C {sg13g2_pr/rppd.sym} 1600 840 0 0 {name=Rcopy_3 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 810 0 0 {name=l_1600_810 sig_type=std_logic lab=ncopy_2}
C {lab_pin.sym} 1600 870 0 0 {name=l_1600_870 sig_type=std_logic lab=ncopy_3}
C {sg13g2_pr/rppd.sym} 1920 840 0 0 {name=Rcopy_4 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 810 0 0 {name=l_1920_810 sig_type=std_logic lab=ncopy_3}
C {lab_pin.sym} 1920 870 0 0 {name=l_1920_870 sig_type=std_logic lab=ncopy_4}
C {sg13g2_pr/rppd.sym} 2240 840 0 0 {name=Rcopy_5 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 810 0 0 {name=l_2240_810 sig_type=std_logic lab=ncopy_4}
C {lab_pin.sym} 2240 870 0 0 {name=l_2240_870 sig_type=std_logic lab=ncopy_5}
C {sg13g2_pr/rppd.sym} 0 1100 0 0 {name=Rcopy_6 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1070 0 0 {name=l_0_1070 sig_type=std_logic lab=ncopy_5}
C {lab_pin.sym} 0 1130 0 0 {name=l_0_1130 sig_type=std_logic lab=ncopy_6}
C {sg13g2_pr/rppd.sym} 320 1100 0 0 {name=Rcopy_7 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l_320_1070 sig_type=std_logic lab=ncopy_6}
C {lab_pin.sym} 320 1130 0 0 {name=l_320_1130 sig_type=std_logic lab=ncopy_7}
C {sg13g2_pr/rppd.sym} 640 1100 0 0 {name=Rcopy_8 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l_640_1070 sig_type=std_logic lab=ncopy_7}
C {lab_pin.sym} 640 1130 0 0 {name=l_640_1130 sig_type=std_logic lab=ncopy_8}
C {sg13g2_pr/rppd.sym} 960 1100 0 0 {name=Rcopy_9 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l_960_1070 sig_type=std_logic lab=ncopy_8}
C {lab_pin.sym} 960 1130 0 0 {name=l_960_1130 sig_type=std_logic lab=ncopy_9}
C {sg13g2_pr/rppd.sym} 1280 1100 0 0 {name=Rcopy_10 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l_1280_1070 sig_type=std_logic lab=ncopy_9}
C {lab_pin.sym} 1280 1130 0 0 {name=l_1280_1130 sig_type=std_logic lab=ncopy_10}
C {sg13g2_pr/rppd.sym} 1600 1100 0 0 {name=Rcopy_11 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1070 0 0 {name=l_1600_1070 sig_type=std_logic lab=ncopy_10}
C {lab_pin.sym} 1600 1130 0 0 {name=l_1600_1130 sig_type=std_logic lab=ncopy_11}
C {sg13g2_pr/rppd.sym} 1920 1100 0 0 {name=Rcopy_12 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1070 0 0 {name=l_1920_1070 sig_type=std_logic lab=ncopy_11}
C {lab_pin.sym} 1920 1130 0 0 {name=l_1920_1130 sig_type=std_logic lab=ncopy_12}
C {sg13g2_pr/rppd.sym} 2240 1100 0 0 {name=Rcopy_13 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1070 0 0 {name=l_2240_1070 sig_type=std_logic lab=ncopy_12}
C {lab_pin.sym} 2240 1130 0 0 {name=l_2240_1130 sig_type=std_logic lab=ncopy_13}
C {sg13g2_pr/rppd.sym} 0 1360 0 0 {name=Rcopy_14 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1330 0 0 {name=l_0_1330 sig_type=std_logic lab=ncopy_13}
C {lab_pin.sym} 0 1390 0 0 {name=l_0_1390 sig_type=std_logic lab=ncopy_14}
C {sg13g2_pr/rppd.sym} 320 1360 0 0 {name=Rcopy_15 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1330 0 0 {name=l_320_1330 sig_type=std_logic lab=ncopy_14}
C {lab_pin.sym} 320 1390 0 0 {name=l_320_1390 sig_type=std_logic lab=ncopy_15}
C {sg13g2_pr/rppd.sym} 640 1360 0 0 {name=Rcopy_16 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1330 0 0 {name=l_640_1330 sig_type=std_logic lab=ncopy_15}
C {lab_pin.sym} 640 1390 0 0 {name=l_640_1390 sig_type=std_logic lab=ncopy_16}
C {sg13g2_pr/rppd.sym} 960 1360 0 0 {name=Rcopy_17 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1330 0 0 {name=l_960_1330 sig_type=std_logic lab=ncopy_16}
C {lab_pin.sym} 960 1390 0 0 {name=l_960_1390 sig_type=std_logic lab=ncopy_17}
C {sg13g2_pr/rppd.sym} 1280 1360 0 0 {name=Rcopy_18 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l_1280_1330 sig_type=std_logic lab=ncopy_17}
C {lab_pin.sym} 1280 1390 0 0 {name=l_1280_1390 sig_type=std_logic lab=ncopy_18}
C {sg13g2_pr/rppd.sym} 1600 1360 0 0 {name=Rcopy_19 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1330 0 0 {name=l_1600_1330 sig_type=std_logic lab=ncopy_18}
C {lab_pin.sym} 1600 1390 0 0 {name=l_1600_1390 sig_type=std_logic lab=ncopy_19}
C {sg13g2_pr/rppd.sym} 1920 1360 0 0 {name=Rcopy_20 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1330 0 0 {name=l_1920_1330 sig_type=std_logic lab=ncopy_19}
C {lab_pin.sym} 1920 1390 0 0 {name=l_1920_1390 sig_type=std_logic lab=ncopy_20}
C {sg13g2_pr/rppd.sym} 2240 1360 0 0 {name=Rcopy_21 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1330 0 0 {name=l_2240_1330 sig_type=std_logic lab=ncopy_20}
C {lab_pin.sym} 2240 1390 0 0 {name=l_2240_1390 sig_type=std_logic lab=ncopy_21}
C {sg13g2_pr/rppd.sym} 0 1620 0 0 {name=Rcopy_22 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1590 0 0 {name=l_0_1590 sig_type=std_logic lab=ncopy_21}
C {lab_pin.sym} 0 1650 0 0 {name=l_0_1650 sig_type=std_logic lab=ncopy_22}
C {sg13g2_pr/rppd.sym} 320 1620 0 0 {name=Rcopy_23 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 320 1590 0 0 {name=l_320_1590 sig_type=std_logic lab=ncopy_22}
C {lab_pin.sym} 320 1650 0 0 {name=l_320_1650 sig_type=std_logic lab=ncopy_23}
C {sg13g2_pr/rppd.sym} 640 1620 0 0 {name=Rcopy_24 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 640 1590 0 0 {name=l_640_1590 sig_type=std_logic lab=ncopy_23}
C {lab_pin.sym} 640 1650 0 0 {name=l_640_1650 sig_type=std_logic lab=ncopy_24}
C {sg13g2_pr/rppd.sym} 960 1620 0 0 {name=Rcopy_25 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 960 1590 0 0 {name=l_960_1590 sig_type=std_logic lab=ncopy_24}
C {lab_pin.sym} 960 1650 0 0 {name=l_960_1650 sig_type=std_logic lab=ncopy_25}
C {sg13g2_pr/rppd.sym} 1280 1620 0 0 {name=Rcopy_26 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 0 {name=l_1280_1590 sig_type=std_logic lab=ncopy_25}
C {lab_pin.sym} 1280 1650 0 0 {name=l_1280_1650 sig_type=std_logic lab=ncopy_26}
C {sg13g2_pr/rppd.sym} 1600 1620 0 0 {name=Rcopy_27 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1590 0 0 {name=l_1600_1590 sig_type=std_logic lab=ncopy_26}
C {lab_pin.sym} 1600 1650 0 0 {name=l_1600_1650 sig_type=std_logic lab=ncopy_27}
C {sg13g2_pr/rppd.sym} 1920 1620 0 0 {name=Rcopy_28 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1590 0 0 {name=l_1920_1590 sig_type=std_logic lab=ncopy_27}
C {lab_pin.sym} 1920 1650 0 0 {name=l_1920_1650 sig_type=std_logic lab=ncopy_28}
C {sg13g2_pr/rppd.sym} 2240 1620 0 0 {name=Rcopy_29 model=rppd body=vss w=2u l=3.6u b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1590 0 0 {name=l_2240_1590 sig_type=std_logic lab=ncopy_28}
C {lab_pin.sym} 2240 1650 0 0 {name=l_2240_1650 sig_type=std_logic lab=ncopy}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1880 0 0 {name=Mcopy model=sg13_lv_pmos w=8u l=0.5u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1910 0 0 {name=l_20_1910 sig_type=std_logic lab=vstring}
C {lab_pin.sym} -20 1880 0 0 {name=l_-20_1880 sig_type=std_logic lab=vstring}
C {lab_pin.sym} 20 1850 0 0 {name=l_20_1850 sig_type=std_logic lab=ncopy}
C {lab_pin.sym} 20 1880 0 0 {name=l_20_1880 sig_type=std_logic lab=vdd}
T {copy of the string's source, its gate drives it} -60 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1880 0 0 {name=Mdac_p model=sg13_lv_pmos w=40u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1910 0 0 {name=l_340_1910 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 300 1880 0 0 {name=l_300_1880 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 340 1850 0 0 {name=l_340_1850 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1880 0 0 {name=l_340_1880 sig_type=std_logic lab=vdd}
T {return mirror diode} 260 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1880 0 0 {name=Mbias_p model=sg13_lv_pmos w=160u l=1u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1910 0 0 {name=l_660_1910 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 620 1880 0 0 {name=l_620_1880 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 660 1850 0 0 {name=l_660_1850 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1880 0 0 {name=l_660_1880 sig_type=std_logic lab=vdd}
T {1:4, Mb at 1:5 of M1 takes 4 DAC currents} 580 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1880 0 0 {name=Mcas_p model=sg13_lv_pmos w=40u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1910 0 0 {name=l_980_1910 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 940 1880 0 0 {name=l_940_1880 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 980 1850 0 0 {name=l_980_1850 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 1880 0 0 {name=l_980_1880 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1880 0 0 {name=Mtail_p model=sg13_lv_pmos w=40u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1910 0 0 {name=l_1300_1910 sig_type=std_logic lab=ntail_source}
C {lab_pin.sym} 1260 1880 0 0 {name=l_1260_1880 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1300 1850 0 0 {name=l_1300_1850 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1880 0 0 {name=l_1300_1880 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1880 0 0 {name=Mtail_switch model=sg13_lv_nmos w=10u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1850 0 0 {name=l_1620_1850 sig_type=std_logic lab=ntail_source}
C {lab_pin.sym} 1580 1880 0 0 {name=l_1580_1880 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1620 1910 0 0 {name=l_1620_1910 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 1620 1880 0 0 {name=l_1620_1880 sig_type=std_logic lab=vss}
T {NMOS, so Mtail_p keeps the Vds of Mdac_p} 1540 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1880 0 0 {name=Mrcas_p model=sg13_lv_pmos w=10u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1910 0 0 {name=l_1940_1910 sig_type=std_logic lab=nrcas_source}
C {lab_pin.sym} 1900 1880 0 0 {name=l_1900_1880 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1940 1850 0 0 {name=l_1940_1850 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 1880 0 0 {name=l_1940_1880 sig_type=std_logic lab=vdd}
T {a quarter of the DAC current} 1860 1930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1880 0 0 {name=Mrcas_switch model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1910 0 0 {name=l_2260_1910 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 2220 1880 0 0 {name=l_2220_1880 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 2260 1850 0 0 {name=l_2260_1850 sig_type=std_logic lab=nrcas_source}
C {lab_pin.sym} 2260 1880 0 0 {name=l_2260_1880 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2140 0 0 {name=Mb_cascode model=sg13_lv_nmos w=60u l=0.13u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l_20_2110 sig_type=std_logic lab=vbias}
C {lab_pin.sym} -20 2140 0 0 {name=l_-20_2140 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 2170 0 0 {name=l_20_2170 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 20 2140 0 0 {name=l_20_2140 sig_type=std_logic lab=vss}
T {M2 scaled 1:5, holds Mb at M1 Vds} -60 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 2140 0 0 {name=Mcas_gate model=sg13_lv_nmos w=15u l=0.13u ng=3 m=1 spiceprefix=X}
C {lab_pin.sym} 340 2110 0 0 {name=l_340_2110 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 300 2140 0 0 {name=l_300_2140 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 340 2170 0 0 {name=l_340_2170 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 340 2140 0 0 {name=l_340_2140 sig_type=std_logic lab=vss}
T {M2 Vgs at M2 density} 260 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 2140 0 0 {name=Mcas_drop model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 2110 0 0 {name=l_660_2110 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 620 2140 0 0 {name=l_620_2140 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 660 2170 0 0 {name=l_660_2170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 2140 0 0 {name=l_660_2140 sig_type=std_logic lab=vss}
T {triode, sets M1 Vds near Vdsat + 70 mV} 580 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2140 0 0 {name=Mtail_diode model=sg13_lv_nmos w=192u l=0.5u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2110 0 0 {name=l_980_2110 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 940 2140 0 0 {name=l_940_2140 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 980 2170 0 0 {name=l_980_2170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 2140 0 0 {name=l_980_2140 sig_type=std_logic lab=vss}
T {wide, tails saturate near 0.1 V} 900 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 2140 0 0 {name=Mtail_sink_p model=sg13_lv_nmos w=1176u l=0.5u ng=49 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2110 0 0 {name=l_1300_2110 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1260 2140 0 0 {name=l_1260_2140 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1300 2170 0 0 {name=l_1300_2170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 2140 0 0 {name=l_1300_2140 sig_type=std_logic lab=vss}
T {6 DAC currents for 24 of M1's 80 fingers, and half the rcas current} 1220 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2140 0 0 {name=Mtail_sink_n model=sg13_lv_nmos w=1176u l=0.5u ng=49 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2110 0 0 {name=l_1620_2110 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1580 2140 0 0 {name=l_1580_2140 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1620 2170 0 0 {name=l_1620_2170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 2140 0 0 {name=l_1620_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2140 0 0 {name=Minverter_n model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 2110 0 0 {name=l_1940_2110 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 1900 2140 0 0 {name=l_1900_2140 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1940 2170 0 0 {name=l_1940_2170 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2140 0 0 {name=l_1940_2140 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2140 0 0 {name=Minverter_p model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 2170 0 0 {name=l_2260_2170 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 2220 2140 0 0 {name=l_2220_2140 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 2260 2110 0 0 {name=l_2260_2110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 2140 0 0 {name=l_2260_2140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=Mhold_source model=sg13_lv_pmos w=2.5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 0 {name=l_20_2430 sig_type=std_logic lab=nhold_source}
C {lab_pin.sym} -20 2400 0 0 {name=l_-20_2400 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 20 2370 0 0 {name=l_20_2370 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2400 0 0 {name=l_20_2400 sig_type=std_logic lab=vdd}
T {a sixteenth of the DAC current, for over 50 degrees of phase margin} -60 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2400 0 0 {name=Mhold_switch model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 2430 0 0 {name=l_340_2430 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 300 2400 0 0 {name=l_300_2400 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 340 2370 0 0 {name=l_340_2370 sig_type=std_logic lab=nhold_source}
C {lab_pin.sym} 340 2400 0 0 {name=l_340_2400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 2400 0 0 {name=Mhold_drain_1 model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 2430 0 0 {name=l_660_2430 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} 620 2400 0 0 {name=l_620_2400 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 660 2370 0 0 {name=l_660_2370 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 660 2400 0 0 {name=l_660_2400 sig_type=std_logic lab=vdd}
T {long pair for a small offset} 580 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 2400 0 0 {name=Mhold_drain_2 model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2430 0 0 {name=l_980_2430 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} 940 2400 0 0 {name=l_940_2400 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 980 2370 0 0 {name=l_980_2370 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 980 2400 0 0 {name=l_980_2400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 2400 0 0 {name=Mhold_tail_p model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 2430 0 0 {name=l_1300_2430 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1260 2400 0 0 {name=l_1260_2400 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1300 2370 0 0 {name=l_1300_2370 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 1300 2400 0 0 {name=l_1300_2400 sig_type=std_logic lab=vdd}
T {one gate a tail, so the pair sees their mean} 1220 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2400 0 0 {name=Mhold_tail_n model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 2430 0 0 {name=l_1620_2430 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1580 2400 0 0 {name=l_1580_2400 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1620 2370 0 0 {name=l_1620_2370 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 1620 2400 0 0 {name=l_1620_2400 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 2400 0 0 {name=Mhold_load model=sg13_lv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 2370 0 0 {name=l_1940_2370 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} 1900 2400 0 0 {name=l_1900_2400 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} 1940 2430 0 0 {name=l_1940_2430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 2400 0 0 {name=l_1940_2400 sig_type=std_logic lab=vss}
T {long, small offset from the load} 1860 2450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 2400 0 0 {name=Mhold_out model=sg13_lv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 2370 0 0 {name=l_2260_2370 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2220 2400 0 0 {name=l_2220_2400 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} 2260 2430 0 0 {name=l_2260_2430 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 2400 0 0 {name=l_2260_2400 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2660 0 0 {name=Mtail_off model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 2630 0 0 {name=l_20_2630 sig_type=std_logic lab=ntail}
C {lab_pin.sym} -20 2660 0 0 {name=l_-20_2660 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 20 2690 0 0 {name=l_20_2690 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2660 0 0 {name=l_20_2660 sig_type=std_logic lab=vss}
T {holds the sinks off with calibration off} -60 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 2660 0 0 {name=Cbias model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 320 2630 0 0 {name=l_320_2630 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 320 2690 0 0 {name=l_320_2690 sig_type=std_logic lab=vss}
T {1 pF, RF through Rbias stays off Mb} 260 2710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 2660 0 0 {name=Ccas model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 640 2630 0 0 {name=l_640_2630 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 640 2690 0 0 {name=l_640_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2660 0 0 {name=Cw_vbias model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 960 2630 0 0 {name=l_960_2630 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 960 2690 0 0 {name=l_960_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2660 0 0 {name=Cw_vcas model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 2630 0 0 {name=l_1280_2630 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1280 2690 0 0 {name=l_1280_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2660 0 0 {name=Cw_ndac model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 1600 2630 0 0 {name=l_1600_2630 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1600 2690 0 0 {name=l_1600_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 2660 0 0 {name=Cw_iref model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1920 2630 0 0 {name=l_1920_2630 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1920 2690 0 0 {name=l_1920_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 2660 0 0 {name=Cw_vcn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 2630 0 0 {name=l_2240_2630 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 2240 2690 0 0 {name=l_2240_2690 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2920 0 0 {name=Cw_tail_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2890 0 0 {name=l_0_2890 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 0 2950 0 0 {name=l_0_2950 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2920 0 0 {name=Cw_tail_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 2890 0 0 {name=l_320_2890 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 320 2950 0 0 {name=l_320_2950 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2920 0 0 {name=Cw_rcas model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 640 2890 0 0 {name=l_640_2890 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 640 2950 0 0 {name=l_640_2950 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2920 0 0 {name=Cw_icmp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 2890 0 0 {name=l_960_2890 sig_type=std_logic lab=icmp}
C {lab_pin.sym} 960 2950 0 0 {name=l_960_2950 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2920 0 0 {name=Cw_vstring model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 2890 0 0 {name=l_1280_2890 sig_type=std_logic lab=vstring}
C {lab_pin.sym} 1280 2950 0 0 {name=l_1280_2950 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2920 0 0 {name=Cw_nmb model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 2890 0 0 {name=l_1600_2890 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 1600 2950 0 0 {name=l_1600_2950 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 2920 0 0 {name=Cw_ntail model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1920 2890 0 0 {name=l_1920_2890 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1920 2950 0 0 {name=l_1920_2950 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 2920 0 0 {name=Cw_ntail_drain model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 2890 0 0 {name=l_2240_2890 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 2240 2950 0 0 {name=l_2240_2950 sig_type=std_logic lab=vss}
