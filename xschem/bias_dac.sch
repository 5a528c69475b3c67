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
C {devices/opin.sym} 1800 -120 0 0 {name=p_icm lab=icm}
C {devices/iopin.sym} 1920 -120 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} 2040 -120 0 0 {name=p_vss lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mreference model=sg13_lv_nmos w=32u l=1u ng=16 m=1 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_20_30 sig_type=std_logic lab=nref}
C {lab_pin.sym} -20 60 0 0 {name=l_-20_60 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 90 0 0 {name=l_20_90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l_20_60 sig_type=std_logic lab=vss}
T {16 units carry iref, 3.125 uA each} -60 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 60 0 0 {name=Mreference_cascode model=sg13_lv_nmos w=32u l=0.5u ng=16 m=1 spiceprefix=X}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 60 0 0 {name=Msink4 model=sg13_lv_nmos w=64u l=1u ng=32 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 30 0 0 {name=l_1300_30 sig_type=std_logic lab=nsink4}
C {lab_pin.sym} 1260 60 0 0 {name=l_1260_60 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1300 90 0 0 {name=l_1300_90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 60 0 0 {name=l_1300_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=Mcascode4 model=sg13_lv_nmos w=64u l=0.5u ng=32 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 30 0 0 {name=l_1620_30 sig_type=std_logic lab=nswitch4}
C {lab_pin.sym} 1580 60 0 0 {name=l_1580_60 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1620 90 0 0 {name=l_1620_90 sig_type=std_logic lab=nsink4}
C {lab_pin.sym} 1620 60 0 0 {name=l_1620_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 60 0 0 {name=Mswitch4 model=sg13_lv_nmos w=16u l=0.13u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 30 0 0 {name=l_1940_30 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1900 60 0 0 {name=l_1900_60 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1940 90 0 0 {name=l_1940_90 sig_type=std_logic lab=nswitch4}
C {lab_pin.sym} 1940 60 0 0 {name=l_1940_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 0 {name=Msink3 model=sg13_lv_nmos w=32u l=1u ng=16 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 30 0 0 {name=l_2260_30 sig_type=std_logic lab=nsink3}
C {lab_pin.sym} 2220 60 0 0 {name=l_2220_60 sig_type=std_logic lab=iref}
C {lab_pin.sym} 2260 90 0 0 {name=l_2260_90 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 60 0 0 {name=l_2260_60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 320 0 0 {name=Mcascode3 model=sg13_lv_nmos w=32u l=0.5u ng=16 m=1 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_20_290 sig_type=std_logic lab=nswitch3}
C {lab_pin.sym} -20 320 0 0 {name=l_-20_320 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 20 350 0 0 {name=l_20_350 sig_type=std_logic lab=nsink3}
C {lab_pin.sym} 20 320 0 0 {name=l_20_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 320 0 0 {name=Mswitch3 model=sg13_lv_nmos w=8u l=0.13u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 340 290 0 0 {name=l_340_290 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 300 320 0 0 {name=l_300_320 sig_type=std_logic lab=code3}
C {lab_pin.sym} 340 350 0 0 {name=l_340_350 sig_type=std_logic lab=nswitch3}
C {lab_pin.sym} 340 320 0 0 {name=l_340_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 320 0 0 {name=Msink2 model=sg13_lv_nmos w=16u l=1u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 660 290 0 0 {name=l_660_290 sig_type=std_logic lab=nsink2}
C {lab_pin.sym} 620 320 0 0 {name=l_620_320 sig_type=std_logic lab=iref}
C {lab_pin.sym} 660 350 0 0 {name=l_660_350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 320 0 0 {name=l_660_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 320 0 0 {name=Mcascode2 model=sg13_lv_nmos w=16u l=0.5u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 980 290 0 0 {name=l_980_290 sig_type=std_logic lab=nswitch2}
C {lab_pin.sym} 940 320 0 0 {name=l_940_320 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 350 0 0 {name=l_980_350 sig_type=std_logic lab=nsink2}
C {lab_pin.sym} 980 320 0 0 {name=l_980_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 320 0 0 {name=Mswitch2 model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 290 0 0 {name=l_1300_290 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1260 320 0 0 {name=l_1260_320 sig_type=std_logic lab=code2}
C {lab_pin.sym} 1300 350 0 0 {name=l_1300_350 sig_type=std_logic lab=nswitch2}
C {lab_pin.sym} 1300 320 0 0 {name=l_1300_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 320 0 0 {name=Msink1 model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 290 0 0 {name=l_1620_290 sig_type=std_logic lab=nsink1}
C {lab_pin.sym} 1580 320 0 0 {name=l_1580_320 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 350 0 0 {name=l_1620_350 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 320 0 0 {name=l_1620_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 320 0 0 {name=Mcascode1 model=sg13_lv_nmos w=8u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 290 0 0 {name=l_1940_290 sig_type=std_logic lab=nswitch1}
C {lab_pin.sym} 1900 320 0 0 {name=l_1900_320 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1940 350 0 0 {name=l_1940_350 sig_type=std_logic lab=nsink1}
C {lab_pin.sym} 1940 320 0 0 {name=l_1940_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 320 0 0 {name=Mswitch1 model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 290 0 0 {name=l_2260_290 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 2220 320 0 0 {name=l_2220_320 sig_type=std_logic lab=code1}
C {lab_pin.sym} 2260 350 0 0 {name=l_2260_350 sig_type=std_logic lab=nswitch1}
C {lab_pin.sym} 2260 320 0 0 {name=l_2260_320 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 580 0 0 {name=Msink0 model=sg13_lv_nmos w=4u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_20_550 sig_type=std_logic lab=nsink0}
C {lab_pin.sym} -20 580 0 0 {name=l_-20_580 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 610 0 0 {name=l_20_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 580 0 0 {name=l_20_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 580 0 0 {name=Mcascode0 model=sg13_lv_nmos w=4u l=0.5u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 340 550 0 0 {name=l_340_550 sig_type=std_logic lab=nswitch0}
C {lab_pin.sym} 300 580 0 0 {name=l_300_580 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 340 610 0 0 {name=l_340_610 sig_type=std_logic lab=nsink0}
C {lab_pin.sym} 340 580 0 0 {name=l_340_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 580 0 0 {name=Mswitch0 model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 550 0 0 {name=l_660_550 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 620 580 0 0 {name=l_620_580 sig_type=std_logic lab=code0}
C {lab_pin.sym} 660 610 0 0 {name=l_660_610 sig_type=std_logic lab=nswitch0}
C {lab_pin.sym} 660 580 0 0 {name=l_660_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 580 0 0 {name=Msink_base model=sg13_lv_nmos w=42u l=1u ng=21 m=1 spiceprefix=X}
C {lab_pin.sym} 980 550 0 0 {name=l_980_550 sig_type=std_logic lab=nsink_base}
C {lab_pin.sym} 940 580 0 0 {name=l_940_580 sig_type=std_logic lab=iref}
C {lab_pin.sym} 980 610 0 0 {name=l_980_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 580 0 0 {name=l_980_580 sig_type=std_logic lab=vss}
T {10.5 units set code 0 at 0.45 of typical} 900 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 580 0 0 {name=Mcascode_base model=sg13_lv_nmos w=42u l=0.5u ng=21 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 550 0 0 {name=l_1300_550 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1260 580 0 0 {name=l_1260_580 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1300 610 0 0 {name=l_1300_610 sig_type=std_logic lab=nsink_base}
C {lab_pin.sym} 1300 580 0 0 {name=l_1300_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 580 0 0 {name=Msink_comparator model=sg13_lv_nmos w=32u l=1u ng=16 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 550 0 0 {name=l_1620_550 sig_type=std_logic lab=nsink_comparator}
C {lab_pin.sym} 1580 580 0 0 {name=l_1580_580 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1620 610 0 0 {name=l_1620_610 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 580 0 0 {name=l_1620_580 sig_type=std_logic lab=vss}
T {50 uA comparator bias} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 580 0 0 {name=Mcascode_comparator model=sg13_lv_nmos w=32u l=0.5u ng=16 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 550 0 0 {name=l_1940_550 sig_type=std_logic lab=nswitch_comparator}
C {lab_pin.sym} 1900 580 0 0 {name=l_1900_580 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1940 610 0 0 {name=l_1940_610 sig_type=std_logic lab=nsink_comparator}
C {lab_pin.sym} 1940 580 0 0 {name=l_1940_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 580 0 0 {name=Mswitch_comparator model=sg13_lv_nmos w=4u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 550 0 0 {name=l_2260_550 sig_type=std_logic lab=icmp}
C {lab_pin.sym} 2220 580 0 0 {name=l_2220_580 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 2260 610 0 0 {name=l_2260_610 sig_type=std_logic lab=nswitch_comparator}
C {lab_pin.sym} 2260 580 0 0 {name=l_2260_580 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=Msink_string model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l_20_810 sig_type=std_logic lab=nsink_string}
C {lab_pin.sym} -20 840 0 0 {name=l_-20_840 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 870 0 0 {name=l_20_870 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 840 0 0 {name=l_20_840 sig_type=std_logic lab=vss}
T {12.5 uA, the one current of the cal_ref string} -60 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 840 0 0 {name=Mcascode_string model=sg13_lv_nmos w=8u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 340 810 0 0 {name=l_340_810 sig_type=std_logic lab=nswitch_string}
C {lab_pin.sym} 300 840 0 0 {name=l_300_840 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 340 870 0 0 {name=l_340_870 sig_type=std_logic lab=nsink_string}
C {lab_pin.sym} 340 840 0 0 {name=l_340_840 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 840 0 0 {name=Mswitch_string model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 810 0 0 {name=l_660_810 sig_type=std_logic lab=vstring}
C {lab_pin.sym} 620 840 0 0 {name=l_620_840 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 660 870 0 0 {name=l_660_870 sig_type=std_logic lab=nswitch_string}
C {lab_pin.sym} 660 840 0 0 {name=l_660_840 sig_type=std_logic lab=vss}
T {sinks the string's copy in cal_ref} 580 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 840 0 0 {name=Mdac_p model=sg13_lv_pmos w=40u l=1u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 980 870 0 0 {name=l_980_870 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 940 840 0 0 {name=l_940_840 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 980 810 0 0 {name=l_980_810 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 840 0 0 {name=l_980_840 sig_type=std_logic lab=vdd}
T {return mirror diode} 900 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 840 0 0 {name=Mbias_p model=sg13_lv_pmos w=160u l=1u ng=32 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 870 0 0 {name=l_1300_870 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1260 840 0 0 {name=l_1260_840 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1300 810 0 0 {name=l_1300_810 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 840 0 0 {name=l_1300_840 sig_type=std_logic lab=vdd}
T {1:4, Mb at 1:5 of M1 takes 4 DAC currents} 1220 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 840 0 0 {name=Mcas_p model=sg13_lv_pmos w=40u l=1u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 0 {name=l_1620_870 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1580 840 0 0 {name=l_1580_840 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1620 810 0 0 {name=l_1620_810 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 840 0 0 {name=l_1620_840 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 840 0 0 {name=Mtail_p model=sg13_lv_pmos w=40u l=1u ng=8 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 870 0 0 {name=l_1940_870 sig_type=std_logic lab=ntail_source}
C {lab_pin.sym} 1900 840 0 0 {name=l_1900_840 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1940 810 0 0 {name=l_1940_810 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1940 840 0 0 {name=l_1940_840 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 840 0 0 {name=Mtail_switch model=sg13_lv_nmos w=10u l=0.13u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 810 0 0 {name=l_2260_810 sig_type=std_logic lab=ntail_source}
C {lab_pin.sym} 2220 840 0 0 {name=l_2220_840 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 2260 870 0 0 {name=l_2260_870 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 2260 840 0 0 {name=l_2260_840 sig_type=std_logic lab=vss}
T {NMOS, so Mtail_p keeps the Vds of Mdac_p} 2180 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mrcas_p model=sg13_lv_pmos w=10u l=1u ng=2 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1130 0 0 {name=l_20_1130 sig_type=std_logic lab=nrcas_source}
C {lab_pin.sym} -20 1100 0 0 {name=l_-20_1100 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 20 1070 0 0 {name=l_20_1070 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 0 {name=l_20_1100 sig_type=std_logic lab=vdd}
T {a quarter of the DAC current} -60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1100 0 0 {name=Mrcas_switch model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1130 0 0 {name=l_340_1130 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 300 1100 0 0 {name=l_300_1100 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 340 1070 0 0 {name=l_340_1070 sig_type=std_logic lab=nrcas_source}
C {lab_pin.sym} 340 1100 0 0 {name=l_340_1100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1100 0 0 {name=Mb_cascode model=sg13_lv_nmos w=60u l=0.13u ng=12 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1070 0 0 {name=l_660_1070 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 620 1100 0 0 {name=l_620_1100 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 660 1130 0 0 {name=l_660_1130 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 660 1100 0 0 {name=l_660_1100 sig_type=std_logic lab=vss}
T {M2 scaled 1:5, holds Mb at M1 Vds} 580 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1100 0 0 {name=Mcas_gate model=sg13_lv_nmos w=15u l=0.13u ng=3 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1070 0 0 {name=l_980_1070 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 940 1100 0 0 {name=l_940_1100 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 980 1130 0 0 {name=l_980_1130 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 980 1100 0 0 {name=l_980_1100 sig_type=std_logic lab=vss}
T {M2 Vgs at M2 density} 900 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1100 0 0 {name=Mcas_drop model=sg13_lv_nmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 0 {name=l_1300_1070 sig_type=std_logic lab=ncas}
C {lab_pin.sym} 1260 1100 0 0 {name=l_1260_1100 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1300 1130 0 0 {name=l_1300_1130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1100 0 0 {name=l_1300_1100 sig_type=std_logic lab=vss}
T {triode, sets M1 Vds near Vdsat + 70 mV} 1220 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=Mtail_diode model=sg13_lv_nmos w=192u l=0.5u ng=48 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1070 0 0 {name=l_1620_1070 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 1580 1100 0 0 {name=l_1580_1100 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1620 1130 0 0 {name=l_1620_1130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1100 0 0 {name=l_1620_1100 sig_type=std_logic lab=vss}
T {wide, tails saturate near 0.1 V} 1540 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1100 0 0 {name=Mtail_sink_p model=sg13_lv_nmos w=1176u l=0.5u ng=294 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 0 {name=l_1940_1070 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1900 1100 0 0 {name=l_1900_1100 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1940 1130 0 0 {name=l_1940_1130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1940 1100 0 0 {name=l_1940_1100 sig_type=std_logic lab=vss}
T {6 DAC currents for 24 of M1's 80 fingers, and half the rcas current} 1860 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1100 0 0 {name=Mtail_sink_n model=sg13_lv_nmos w=1176u l=0.5u ng=294 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1070 0 0 {name=l_2260_1070 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 2220 1100 0 0 {name=l_2220_1100 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 2260 1130 0 0 {name=l_2260_1130 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2260 1100 0 0 {name=l_2260_1100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1360 0 0 {name=Minverter_n model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l_20_1330 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} -20 1360 0 0 {name=l_-20_1360 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 20 1390 0 0 {name=l_20_1390 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1360 0 0 {name=l_20_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1360 0 0 {name=Minverter_p model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1390 0 0 {name=l_340_1390 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 300 1360 0 0 {name=l_300_1360 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 340 1330 0 0 {name=l_340_1330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 1360 0 0 {name=l_340_1360 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1360 0 0 {name=Msink_common model=sg13_lv_nmos w=8u l=1u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1330 0 0 {name=l_660_1330 sig_type=std_logic lab=nsink_common}
C {lab_pin.sym} 620 1360 0 0 {name=l_620_1360 sig_type=std_logic lab=iref}
C {lab_pin.sym} 660 1390 0 0 {name=l_660_1390 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 1360 0 0 {name=l_660_1360 sig_type=std_logic lab=vss}
T {12.5 uA, tail of cal_ref's common-mode amplifier} 580 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1360 0 0 {name=Mcascode_common model=sg13_lv_nmos w=8u l=0.5u ng=4 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1330 0 0 {name=l_980_1330 sig_type=std_logic lab=nswitch_common}
C {lab_pin.sym} 940 1360 0 0 {name=l_940_1360 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 980 1390 0 0 {name=l_980_1390 sig_type=std_logic lab=nsink_common}
C {lab_pin.sym} 980 1360 0 0 {name=l_980_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1360 0 0 {name=Mswitch_common model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1330 0 0 {name=l_1300_1330 sig_type=std_logic lab=icm}
C {lab_pin.sym} 1260 1360 0 0 {name=l_1260_1360 sig_type=std_logic lab=cal_en}
C {lab_pin.sym} 1300 1390 0 0 {name=l_1300_1390 sig_type=std_logic lab=nswitch_common}
C {lab_pin.sym} 1300 1360 0 0 {name=l_1300_1360 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1360 0 0 {name=Mhold_source model=sg13_lv_pmos w=2.5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1390 0 0 {name=l_1620_1390 sig_type=std_logic lab=nhold_source}
C {lab_pin.sym} 1580 1360 0 0 {name=l_1580_1360 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 1620 1330 0 0 {name=l_1620_1330 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1360 0 0 {name=l_1620_1360 sig_type=std_logic lab=vdd}
T {a sixteenth of the DAC current, for over 50 degrees of phase margin} 1540 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1360 0 0 {name=Mhold_switch model=sg13_lv_pmos w=2u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1940 1390 0 0 {name=l_1940_1390 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 1900 1360 0 0 {name=l_1900_1360 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 1940 1330 0 0 {name=l_1940_1330 sig_type=std_logic lab=nhold_source}
C {lab_pin.sym} 1940 1360 0 0 {name=l_1940_1360 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1360 0 0 {name=Mhold_drain_1 model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 1390 0 0 {name=l_2260_1390 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} 2220 1360 0 0 {name=l_2220_1360 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 2260 1330 0 0 {name=l_2260_1330 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 2260 1360 0 0 {name=l_2260_1360 sig_type=std_logic lab=vdd}
T {long pair for a small offset} 2180 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1620 0 0 {name=Mhold_drain_2 model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l_20_1650 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} -20 1620 0 0 {name=l_-20_1620 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 20 1590 0 0 {name=l_20_1590 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 20 1620 0 0 {name=l_20_1620 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1620 0 0 {name=Mhold_tail_p model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 340 1650 0 0 {name=l_340_1650 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 300 1620 0 0 {name=l_300_1620 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 340 1590 0 0 {name=l_340_1590 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 340 1620 0 0 {name=l_340_1620 sig_type=std_logic lab=vdd}
T {one gate a tail, so the pair sees their mean} 260 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1620 0 0 {name=Mhold_tail_n model=sg13_lv_pmos w=5u l=1u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 660 1650 0 0 {name=l_660_1650 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 620 1620 0 0 {name=l_620_1620 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 660 1590 0 0 {name=l_660_1590 sig_type=std_logic lab=nhold}
C {lab_pin.sym} 660 1620 0 0 {name=l_660_1620 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1620 0 0 {name=Mhold_load model=sg13_lv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 980 1590 0 0 {name=l_980_1590 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} 940 1620 0 0 {name=l_940_1620 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} 980 1650 0 0 {name=l_980_1650 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1620 0 0 {name=l_980_1620 sig_type=std_logic lab=vss}
T {long, small offset from the load} 900 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1620 0 0 {name=Mhold_out model=sg13_lv_nmos w=4u l=2u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 1590 0 0 {name=l_1300_1590 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1260 1620 0 0 {name=l_1260_1620 sig_type=std_logic lab=nhold_load}
C {lab_pin.sym} 1300 1650 0 0 {name=l_1300_1650 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1620 0 0 {name=l_1300_1620 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1620 0 0 {name=Mtail_off model=sg13_lv_nmos w=1u l=0.13u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 1620 1590 0 0 {name=l_1620_1590 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 1580 1620 0 0 {name=l_1580_1620 sig_type=std_logic lab=cal_en_b}
C {lab_pin.sym} 1620 1650 0 0 {name=l_1620_1650 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 1620 0 0 {name=l_1620_1620 sig_type=std_logic lab=vss}
T {holds the sinks off with calibration off} 1540 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1920 1620 0 0 {name=Cbias model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 1920 1590 0 0 {name=l_1920_1590 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1920 1650 0 0 {name=l_1920_1650 sig_type=std_logic lab=vss}
T {1 pF, RF through Rbias stays off Mb} 1860 1670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1620 0 0 {name=Ccas model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1590 0 0 {name=l_2240_1590 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2240 1650 0 0 {name=l_2240_1650 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1880 0 0 {name=Cw_vbias model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1850 0 0 {name=l_0_1850 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 0 1910 0 0 {name=l_0_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 1880 0 0 {name=Cw_vcas model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 320 1850 0 0 {name=l_320_1850 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 320 1910 0 0 {name=l_320_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 1880 0 0 {name=Cw_ndac model=cparasitic C=8f spiceprefix=X}
C {lab_pin.sym} 640 1850 0 0 {name=l_640_1850 sig_type=std_logic lab=ndac}
C {lab_pin.sym} 640 1910 0 0 {name=l_640_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 1880 0 0 {name=Cw_iref model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 960 1850 0 0 {name=l_960_1850 sig_type=std_logic lab=iref}
C {lab_pin.sym} 960 1910 0 0 {name=l_960_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 1880 0 0 {name=Cw_vcn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 1850 0 0 {name=l_1280_1850 sig_type=std_logic lab=vcn}
C {lab_pin.sym} 1280 1910 0 0 {name=l_1280_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 1880 0 0 {name=Cw_tail_p model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1600 1850 0 0 {name=l_1600_1850 sig_type=std_logic lab=tail_p}
C {lab_pin.sym} 1600 1910 0 0 {name=l_1600_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1920 1880 0 0 {name=Cw_tail_n model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1920 1850 0 0 {name=l_1920_1850 sig_type=std_logic lab=tail_n}
C {lab_pin.sym} 1920 1910 0 0 {name=l_1920_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2240 1880 0 0 {name=Cw_rcas model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2240 1850 0 0 {name=l_2240_1850 sig_type=std_logic lab=rcas}
C {lab_pin.sym} 2240 1910 0 0 {name=l_2240_1910 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2140 0 0 {name=Cw_icmp model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 2110 0 0 {name=l_0_2110 sig_type=std_logic lab=icmp}
C {lab_pin.sym} 0 2170 0 0 {name=l_0_2170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 320 2140 0 0 {name=Cw_vstring model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 320 2110 0 0 {name=l_320_2110 sig_type=std_logic lab=vstring}
C {lab_pin.sym} 320 2170 0 0 {name=l_320_2170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 640 2140 0 0 {name=Cw_nmb model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 640 2110 0 0 {name=l_640_2110 sig_type=std_logic lab=nmb}
C {lab_pin.sym} 640 2170 0 0 {name=l_640_2170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 2140 0 0 {name=Cw_ntail model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 960 2110 0 0 {name=l_960_2110 sig_type=std_logic lab=ntail}
C {lab_pin.sym} 960 2170 0 0 {name=l_960_2170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 2140 0 0 {name=Cw_ntail_drain model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1280 2110 0 0 {name=l_1280_2110 sig_type=std_logic lab=ntail_drain}
C {lab_pin.sym} 1280 2170 0 0 {name=l_1280_2170 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 2140 0 0 {name=Cw_icm model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 2110 0 0 {name=l_1600_2110 sig_type=std_logic lab=icm}
C {lab_pin.sym} 1600 2170 0 0 {name=l_1600_2170 sig_type=std_logic lab=vss}
