v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}
T {* comparator.sch      Preamplified StrongARM comparator (typed out by comparator.tcl)} 0 -230 0 0 0.3 0.3 {}
T {* ----------------------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}
C {devices/ipin.sym} 0 -120 0 0 {name=p_1 lab=out_p}
C {devices/ipin.sym} 120 -120 0 0 {name=p_2 lab=ref_p}
C {devices/ipin.sym} 240 -120 0 0 {name=p_3 lab=out_n}
C {devices/ipin.sym} 360 -120 0 0 {name=p_4 lab=ref_n}
C {devices/ipin.sym} 480 -120 0 0 {name=p_5 lab=clk}
C {devices/ipin.sym} 600 -120 0 0 {name=p_6 lab=cal_en}
C {devices/iopin.sym} 720 -120 0 0 {name=p_7 lab=icmp}
C {devices/opin.sym} 840 -120 0 0 {name=p_8 lab=cmp}
C {devices/iopin.sym} 960 -120 0 0 {name=p_9 lab=vdd}
C {devices/iopin.sym} 1080 -120 0 0 {name=p_10 lab=vss}
T {---- Bias and power-down ----} 0 0 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 120 0 0 {name=Mpd w=10u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 150 0 1 {name=p_11 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} -20 120 0 0 {name=p_12 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 20 90 0 1 {name=p_13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 120 0 1 {name=p_14 sig_type=std_logic lab=vdd}
T {W: 50 uA diode, L 1u for matching} -40 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 120 0 0 {name=Mpm w=10u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 150 0 1 {name=p_15 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 240 120 0 0 {name=p_16 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 280 90 0 1 {name=p_17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 120 0 1 {name=p_18 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 520 120 0 0 {name=Rcascode w=1e-6 l=15e-6 b=0 body=vss m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 520 90 0 1 {name=p_19 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 520 150 0 1 {name=p_20 sig_type=std_logic lab=nbias}
T {R: 4k, cascode gates 0.2 V above the diode} 480 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 120 0 0 {name=Mnd w=40u l=1u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 90 0 1 {name=p_21 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 760 120 0 0 {name=p_22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 800 150 0 1 {name=p_23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 120 0 1 {name=p_24 sig_type=std_logic lab=vss}
T {W: diode for the three 25 uA tails} 740 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 120 0 0 {name=Mpoff w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 150 0 1 {name=p_25 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 1020 120 0 0 {name=p_26 sig_type=std_logic lab=cal_en}
C {devices/lab_pin.sym} 1060 90 0 1 {name=p_27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 120 0 1 {name=p_28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=Mnoff w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 90 0 1 {name=p_29 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1280 120 0 0 {name=p_30 sig_type=std_logic lab=cal_en_b}
C {devices/lab_pin.sym} 1320 150 0 1 {name=p_31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 120 0 1 {name=p_32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 120 0 0 {name=Mpinv w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 150 0 1 {name=p_33 sig_type=std_logic lab=cal_en_b}
C {devices/lab_pin.sym} 1540 120 0 0 {name=p_34 sig_type=std_logic lab=cal_en}
C {devices/lab_pin.sym} 1580 90 0 1 {name=p_35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 120 0 1 {name=p_36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 120 0 0 {name=Mninv w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 90 0 1 {name=p_37 sig_type=std_logic lab=cal_en_b}
C {devices/lab_pin.sym} 1800 120 0 0 {name=p_38 sig_type=std_logic lab=cal_en}
C {devices/lab_pin.sym} 1840 150 0 1 {name=p_39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 120 0 1 {name=p_40 sig_type=std_logic lab=vss}
T {---- Two-pair preamplifier ----} 0 380 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mta w=20u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=p_41 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} -20 500 0 0 {name=p_42 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 530 0 1 {name=p_43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=p_44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=Mtb w=20u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 470 0 1 {name=p_45 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 240 500 0 0 {name=p_46 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 530 0 1 {name=p_47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 500 0 1 {name=p_48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 500 0 0 {name=Mtca w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 470 0 1 {name=p_49 sig_type=std_logic lab=src_a}
C {devices/lab_pin.sym} 500 500 0 0 {name=p_50 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 540 530 0 1 {name=p_51 sig_type=std_logic lab=tail_a}
C {devices/lab_pin.sym} 540 500 0 1 {name=p_52 sig_type=std_logic lab=vss}
T {cascode: the pairs sit a target apart in common mode} 480 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 500 0 0 {name=Mtcb w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 470 0 1 {name=p_53 sig_type=std_logic lab=src_b}
C {devices/lab_pin.sym} 760 500 0 0 {name=p_54 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 800 530 0 1 {name=p_55 sig_type=std_logic lab=tail_b}
C {devices/lab_pin.sym} 800 500 0 1 {name=p_56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 500 0 0 {name=Ma1 w=120u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 470 0 1 {name=p_57 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 1020 500 0 0 {name=p_58 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1060 530 0 1 {name=p_59 sig_type=std_logic lab=src_a}
C {devices/lab_pin.sym} 1060 500 0 1 {name=p_60 sig_type=std_logic lab=vss}
T {W*L 120 um2: 0.36 mV Vt sigma} 1000 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 500 0 0 {name=Ma2 w=120u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 470 0 1 {name=p_61 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 1280 500 0 0 {name=p_62 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 1320 530 0 1 {name=p_63 sig_type=std_logic lab=src_a}
C {devices/lab_pin.sym} 1320 500 0 1 {name=p_64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 500 0 0 {name=Mb1 w=120u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 470 0 1 {name=p_65 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 1540 500 0 0 {name=p_66 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1580 530 0 1 {name=p_67 sig_type=std_logic lab=src_b}
C {devices/lab_pin.sym} 1580 500 0 1 {name=p_68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 500 0 0 {name=Mb2 w=120u l=1u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 470 0 1 {name=p_69 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 1800 500 0 0 {name=p_70 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 1840 530 0 1 {name=p_71 sig_type=std_logic lab=src_b}
C {devices/lab_pin.sym} 1840 500 0 1 {name=p_72 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 2080 500 0 0 {name=Rlp w=2e-6 l=50e-6 b=0 body=vss m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 2080 470 0 1 {name=p_73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2080 530 0 1 {name=p_74 sig_type=std_logic lab=pa_p}
T {R: 6.5k, 0.17 V at 26 uA keeps Ma in saturation at fast_hot} 2040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2340 500 0 0 {name=Rln w=2e-6 l=50e-6 b=0 body=vss m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 2340 470 0 1 {name=p_75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2340 530 0 1 {name=p_76 sig_type=std_logic lab=pa_n}
C {sg13g2_pr/cap_cmim.sym} 2600 500 0 0 {name=Ckick_p model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 470 0 1 {name=p_77 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 2600 530 0 1 {name=p_78 sig_type=std_logic lab=vss}
T {1 pF, first-stage pole near 20 MHz} 2560 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=Ckick_n model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 1 {name=p_79 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 0 730 0 1 {name=p_80 sig_type=std_logic lab=vss}
T {---- Gain stage ----} 0 960 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1080 0 0 {name=Mtg w=20u l=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1050 0 1 {name=p_81 sig_type=std_logic lab=tail_g}
C {devices/lab_pin.sym} -20 1080 0 0 {name=p_82 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 1110 0 1 {name=p_83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1080 0 1 {name=p_84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1080 0 0 {name=Mtcg w=20u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1050 0 1 {name=p_85 sig_type=std_logic lab=src_g}
C {devices/lab_pin.sym} 240 1080 0 0 {name=p_86 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 280 1110 0 1 {name=p_87 sig_type=std_logic lab=tail_g}
C {devices/lab_pin.sym} 280 1080 0 1 {name=p_88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1080 0 0 {name=Mg1 w=80u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1050 0 1 {name=p_89 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 500 1080 0 0 {name=p_90 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 540 1110 0 1 {name=p_91 sig_type=std_logic lab=src_g}
C {devices/lab_pin.sym} 540 1080 0 1 {name=p_92 sig_type=std_logic lab=vss}
T {W*L 80 um2: 0.4 mV over the first stage's gain} 480 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1080 0 0 {name=Mg2 w=80u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1050 0 1 {name=p_93 sig_type=std_logic lab=pg_p}
C {devices/lab_pin.sym} 760 1080 0 0 {name=p_94 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 800 1110 0 1 {name=p_95 sig_type=std_logic lab=src_g}
C {devices/lab_pin.sym} 800 1080 0 1 {name=p_96 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1040 1080 0 0 {name=Rgp w=1e-6 l=60e-6 b=0 body=vss m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 1040 1050 0 1 {name=p_97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1040 1110 0 1 {name=p_98 sig_type=std_logic lab=pg_p}
T {R: 15.6k, 0.2 V at 12.5 uA} 1000 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1080 0 0 {name=Rgn w=1e-6 l=60e-6 b=0 body=vss m=1 model=rppd spiceprefix=X}
C {devices/lab_pin.sym} 1300 1050 0 1 {name=p_99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 1110 0 1 {name=p_100 sig_type=std_logic lab=pg_n}
C {sg13g2_pr/cap_cmim.sym} 1560 1080 0 0 {name=Ckick_gp model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 1050 0 1 {name=p_101 sig_type=std_logic lab=pg_p}
C {devices/lab_pin.sym} 1560 1110 0 1 {name=p_102 sig_type=std_logic lab=vss}
T {1 pF, holds the latch inputs through the kick} 1520 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1820 1080 0 0 {name=Ckick_gn model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1050 0 1 {name=p_103 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 1820 1110 0 1 {name=p_104 sig_type=std_logic lab=vss}
T {---- StrongARM latch ----} 0 1340 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1460 0 0 {name=Mt w=8u l=0.13u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=p_105 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 1460 0 0 {name=p_106 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 1490 0 1 {name=p_107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1460 0 1 {name=p_108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1460 0 0 {name=Mia w=64u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 1430 0 1 {name=p_109 sig_type=std_logic lab=di_a}
C {devices/lab_pin.sym} 240 1460 0 0 {name=p_110 sig_type=std_logic lab=pg_p}
C {devices/lab_pin.sym} 280 1490 0 1 {name=p_111 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 1460 0 1 {name=p_112 sig_type=std_logic lab=vss}
T {W*L 32 um2: latch offset under preamp gain} 220 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1460 0 0 {name=Mib w=64u l=0.5u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 1430 0 1 {name=p_113 sig_type=std_logic lab=di_b}
C {devices/lab_pin.sym} 500 1460 0 0 {name=p_114 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 540 1490 0 1 {name=p_115 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 540 1460 0 1 {name=p_116 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 1460 0 0 {name=Mna w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 1430 0 1 {name=p_117 sig_type=std_logic lab=lat_a}
C {devices/lab_pin.sym} 760 1460 0 0 {name=p_118 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 800 1490 0 1 {name=p_119 sig_type=std_logic lab=di_a}
C {devices/lab_pin.sym} 800 1460 0 1 {name=p_120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1460 0 0 {name=Mnb w=8u l=0.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 1430 0 1 {name=p_121 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1020 1460 0 0 {name=p_122 sig_type=std_logic lab=lat_a}
C {devices/lab_pin.sym} 1060 1490 0 1 {name=p_123 sig_type=std_logic lab=di_b}
C {devices/lab_pin.sym} 1060 1460 0 1 {name=p_124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 1460 0 0 {name=Mpa w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 1490 0 1 {name=p_125 sig_type=std_logic lab=lat_a}
C {devices/lab_pin.sym} 1280 1460 0 0 {name=p_126 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=p_127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 1460 0 1 {name=p_128 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 1460 0 0 {name=Mpb w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 1490 0 1 {name=p_129 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1540 1460 0 0 {name=p_130 sig_type=std_logic lab=lat_a}
C {devices/lab_pin.sym} 1580 1430 0 1 {name=p_131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1460 0 1 {name=p_132 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 1460 0 0 {name=Mra w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 1490 0 1 {name=p_133 sig_type=std_logic lab=lat_a}
C {devices/lab_pin.sym} 1800 1460 0 0 {name=p_134 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1840 1430 0 1 {name=p_135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1840 1460 0 1 {name=p_136 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 1460 0 0 {name=Mrb w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 1490 0 1 {name=p_137 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 2060 1460 0 0 {name=p_138 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2100 1430 0 1 {name=p_139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2100 1460 0 1 {name=p_140 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 1460 0 0 {name=Mrda w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 1490 0 1 {name=p_141 sig_type=std_logic lab=di_a}
C {devices/lab_pin.sym} 2320 1460 0 0 {name=p_142 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2360 1430 0 1 {name=p_143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2360 1460 0 1 {name=p_144 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1460 0 0 {name=Mrdb w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 1490 0 1 {name=p_145 sig_type=std_logic lab=di_b}
C {devices/lab_pin.sym} 2580 1460 0 0 {name=p_146 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 2620 1430 0 1 {name=p_147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 1460 0 1 {name=p_148 sig_type=std_logic lab=vdd}
T {---- Latch buffers and SR latch ----} 0 1920 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2040 0 0 {name=Mia1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=p_149 sig_type=std_logic lab=set_a}
C {devices/lab_pin.sym} -20 2040 0 0 {name=p_150 sig_type=std_logic lab=lat_a}
C {devices/lab_pin.sym} 20 2010 0 1 {name=p_151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 2040 0 1 {name=p_152 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 2040 0 0 {name=Mia2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2010 0 1 {name=p_153 sig_type=std_logic lab=set_a}
C {devices/lab_pin.sym} 240 2040 0 0 {name=p_154 sig_type=std_logic lab=lat_a}
C {devices/lab_pin.sym} 280 2070 0 1 {name=p_155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 2040 0 1 {name=p_156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2040 0 0 {name=Mib1 w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2070 0 1 {name=p_157 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 500 2040 0 0 {name=p_158 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 540 2010 0 1 {name=p_159 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 540 2040 0 1 {name=p_160 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2040 0 0 {name=Mib2 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2010 0 1 {name=p_161 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 760 2040 0 0 {name=p_162 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 800 2070 0 1 {name=p_163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 2040 0 1 {name=p_164 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 2040 0 0 {name=Mq1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 2070 0 1 {name=p_165 sig_type=std_logic lab=q_s1}
C {devices/lab_pin.sym} 1020 2040 0 0 {name=p_166 sig_type=std_logic lab=set_a}
C {devices/lab_pin.sym} 1060 2010 0 1 {name=p_167 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1060 2040 0 1 {name=p_168 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 2040 0 0 {name=Mq2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 2070 0 1 {name=p_169 sig_type=std_logic lab=q_s2}
C {devices/lab_pin.sym} 1280 2040 0 0 {name=p_170 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 1320 2010 0 1 {name=p_171 sig_type=std_logic lab=q_s1}
C {devices/lab_pin.sym} 1320 2040 0 1 {name=p_172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 2040 0 0 {name=Mq3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 2070 0 1 {name=p_173 sig_type=std_logic lab=cmp_int}
C {devices/lab_pin.sym} 1540 2040 0 0 {name=p_174 sig_type=std_logic lab=cal_en_b}
C {devices/lab_pin.sym} 1580 2010 0 1 {name=p_175 sig_type=std_logic lab=q_s2}
C {devices/lab_pin.sym} 1580 2040 0 1 {name=p_176 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1820 2040 0 0 {name=Mq4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1840 2010 0 1 {name=p_177 sig_type=std_logic lab=cmp_int}
C {devices/lab_pin.sym} 1800 2040 0 0 {name=p_178 sig_type=std_logic lab=set_a}
C {devices/lab_pin.sym} 1840 2070 0 1 {name=p_179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1840 2040 0 1 {name=p_180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 2040 0 0 {name=Mq5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2100 2010 0 1 {name=p_181 sig_type=std_logic lab=cmp_int}
C {devices/lab_pin.sym} 2060 2040 0 0 {name=p_182 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 2100 2070 0 1 {name=p_183 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2100 2040 0 1 {name=p_184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2340 2040 0 0 {name=Mq6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 2010 0 1 {name=p_185 sig_type=std_logic lab=cmp_int}
C {devices/lab_pin.sym} 2320 2040 0 0 {name=p_186 sig_type=std_logic lab=cal_en_b}
C {devices/lab_pin.sym} 2360 2070 0 1 {name=p_187 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2360 2040 0 1 {name=p_188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2040 0 0 {name=Mh1 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 2070 0 1 {name=p_189 sig_type=std_logic lab=h_s1}
C {devices/lab_pin.sym} 2580 2040 0 0 {name=p_190 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 2620 2010 0 1 {name=p_191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2620 2040 0 1 {name=p_192 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=Mh2 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2270 0 1 {name=p_193 sig_type=std_logic lab=h_s2}
C {devices/lab_pin.sym} -20 2240 0 0 {name=p_194 sig_type=std_logic lab=cmp_int}
C {devices/lab_pin.sym} 20 2210 0 1 {name=p_195 sig_type=std_logic lab=h_s1}
C {devices/lab_pin.sym} 20 2240 0 1 {name=p_196 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 2240 0 0 {name=Mh3 w=2u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 280 2270 0 1 {name=p_197 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 240 2240 0 0 {name=p_198 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 2210 0 1 {name=p_199 sig_type=std_logic lab=h_s2}
C {devices/lab_pin.sym} 280 2240 0 1 {name=p_200 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2240 0 0 {name=Mh4 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 2210 0 1 {name=p_201 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 500 2240 0 0 {name=p_202 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 540 2270 0 1 {name=p_203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 2240 0 1 {name=p_204 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 2240 0 0 {name=Mh5 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 2210 0 1 {name=p_205 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 760 2240 0 0 {name=p_206 sig_type=std_logic lab=cmp_int}
C {devices/lab_pin.sym} 800 2270 0 1 {name=p_207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 2240 0 1 {name=p_208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 2240 0 0 {name=Mh6 w=0.5u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 2210 0 1 {name=p_209 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 1020 2240 0 0 {name=p_210 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2270 0 1 {name=p_211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 2240 0 1 {name=p_212 sig_type=std_logic lab=vss}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1300 2240 0 0 {name=xbuf VDD=vdd VSS=vss prefix=sg13g2_}
C {devices/lab_pin.sym} 1340 2240 0 1 {name=p_213 sig_type=std_logic lab=cmp}
C {devices/lab_pin.sym} 1260 2240 0 0 {name=p_214 sig_type=std_logic lab=cmp_int}
T {---- Estimated wire loads ----} 0 2500 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cpara.sym} 0 2620 0 0 {name=Cw_out_p model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 0 2590 0 1 {name=p_215 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 0 2650 0 1 {name=p_216 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 2620 0 0 {name=Cw_out_n model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 260 2590 0 1 {name=p_217 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 260 2650 0 1 {name=p_218 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2620 0 0 {name=Cw_ref_p model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 520 2590 0 1 {name=p_219 sig_type=std_logic lab=ref_p}
C {devices/lab_pin.sym} 520 2650 0 1 {name=p_220 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 2620 0 0 {name=Cw_ref_n model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 780 2590 0 1 {name=p_221 sig_type=std_logic lab=ref_n}
C {devices/lab_pin.sym} 780 2650 0 1 {name=p_222 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2620 0 0 {name=Cw_icmp model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1040 2590 0 1 {name=p_223 sig_type=std_logic lab=icmp}
C {devices/lab_pin.sym} 1040 2650 0 1 {name=p_224 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 2620 0 0 {name=Cw_nbias model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 1300 2590 0 1 {name=p_225 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1300 2650 0 1 {name=p_226 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 2620 0 0 {name=Cw_ncascode model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1560 2590 0 1 {name=p_227 sig_type=std_logic lab=ncascode}
C {devices/lab_pin.sym} 1560 2650 0 1 {name=p_228 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 2620 0 0 {name=Cw_src_a model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 1820 2590 0 1 {name=p_229 sig_type=std_logic lab=src_a}
C {devices/lab_pin.sym} 1820 2650 0 1 {name=p_230 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 2620 0 0 {name=Cw_src_b model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2080 2590 0 1 {name=p_231 sig_type=std_logic lab=src_b}
C {devices/lab_pin.sym} 2080 2650 0 1 {name=p_232 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2340 2620 0 0 {name=Cw_pa_p model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2340 2590 0 1 {name=p_233 sig_type=std_logic lab=pa_p}
C {devices/lab_pin.sym} 2340 2650 0 1 {name=p_234 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 2620 0 0 {name=Cw_pa_n model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 2600 2590 0 1 {name=p_235 sig_type=std_logic lab=pa_n}
C {devices/lab_pin.sym} 2600 2650 0 1 {name=p_236 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2820 0 0 {name=Cw_src_g model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 0 2790 0 1 {name=p_237 sig_type=std_logic lab=src_g}
C {devices/lab_pin.sym} 0 2850 0 1 {name=p_238 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 260 2820 0 0 {name=Cw_pg_p model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 260 2790 0 1 {name=p_239 sig_type=std_logic lab=pg_p}
C {devices/lab_pin.sym} 260 2850 0 1 {name=p_240 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 520 2820 0 0 {name=Cw_pg_n model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 520 2790 0 1 {name=p_241 sig_type=std_logic lab=pg_n}
C {devices/lab_pin.sym} 520 2850 0 1 {name=p_242 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 780 2820 0 0 {name=Cw_tail model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 780 2790 0 1 {name=p_243 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 780 2850 0 1 {name=p_244 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 2820 0 0 {name=Cw_lat_a model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1040 2790 0 1 {name=p_245 sig_type=std_logic lab=lat_a}
C {devices/lab_pin.sym} 1040 2850 0 1 {name=p_246 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 2820 0 0 {name=Cw_lat_b model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1300 2790 0 1 {name=p_247 sig_type=std_logic lab=lat_b}
C {devices/lab_pin.sym} 1300 2850 0 1 {name=p_248 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1560 2820 0 0 {name=Cw_set_a model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1560 2790 0 1 {name=p_249 sig_type=std_logic lab=set_a}
C {devices/lab_pin.sym} 1560 2850 0 1 {name=p_250 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1820 2820 0 0 {name=Cw_set_b model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1820 2790 0 1 {name=p_251 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1820 2850 0 1 {name=p_252 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2080 2820 0 0 {name=Cw_cmp_int model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2080 2790 0 1 {name=p_253 sig_type=std_logic lab=cmp_int}
C {devices/lab_pin.sym} 2080 2850 0 1 {name=p_254 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2340 2820 0 0 {name=Cw_cmp_b model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 2340 2790 0 1 {name=p_255 sig_type=std_logic lab=cmp_b}
C {devices/lab_pin.sym} 2340 2850 0 1 {name=p_256 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 2820 0 0 {name=Cw_cal_en model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 2600 2790 0 1 {name=p_257 sig_type=std_logic lab=cal_en}
C {devices/lab_pin.sym} 2600 2850 0 1 {name=p_258 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3020 0 0 {name=Cw_clk model=cparasitic C=5f spiceprefix=X}
C {devices/lab_pin.sym} 0 2990 0 1 {name=p_259 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 0 3050 0 1 {name=p_260 sig_type=std_logic lab=vss}
