#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# comparator.tcl      Types out comparator.sch from its device table
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]

# ---- pin offsets of the symbols used ----------------------------------------

set pins(nmos)  {{20 -30} {-20 0} {20 30} {20 0}}
set pins(pmos)  {{20 30} {-20 0} {20 -30} {20 0}}
set pins(rppd)  {{0 -30} {0 30}}
set pins(cpara) {{0 -30} {0 30}}
set pins(cmim)  {{0 -30} {0 30}}
set pins(buf)   {{40 0} {-40 0}}

set symbol(nmos)  sg13g2_pr/sg13_lv_nmos.sym
set symbol(pmos)  sg13g2_pr/sg13_lv_pmos.sym
set symbol(rppd)  sg13g2_pr/rppd.sym
set symbol(cpara) sg13g2_pr/cap_cpara.sym
set symbol(cmim)  sg13g2_pr/cap_cmim.sym
set symbol(buf)   sg13g2_stdcells/sg13g2_buf_1.sym

# ---- ports, in subcircuit order ----------------------------------------------

set ports {
    ipin  out_p   ipin  ref_p   ipin  out_n   ipin  ref_n
    ipin  clk     ipin  cal_en  iopin icmp    opin  cmp
    iopin vdd     iopin vss
}

# ---- devices ------------------------------------------------------------------
# group title, then rows of: kind name size nets (symbol pin order) note

set groups {
    {Bias and power-down} {
        pmos Mpd    {w=10u l=1u ng=1}    {icmp icmp vdd vdd}              {W: 50 uA diode, L 1u for matching}
        pmos Mpm    {w=10u l=1u ng=1}    {ncascode icmp vdd vdd}          {}
        rppd Rcascode {w=1e-6 l=15e-6 b=0 body=vss} {ncascode nbias}      {R: 4k, cascode gates 0.2 V above the diode}
        nmos Mnd    {w=40u l=1u ng=4}    {nbias nbias vss vss}            {W: diode for the three 25 uA tails}
        pmos Mpoff  {w=1u l=0.13u ng=1}  {icmp cal_en vdd vdd}            {}
        nmos Mnoff  {w=1u l=0.13u ng=1}  {nbias cal_en_b vss vss}         {}
        pmos Mpinv  {w=1u l=0.13u ng=1}  {cal_en_b cal_en vdd vdd}        {}
        nmos Mninv  {w=0.5u l=0.13u ng=1} {cal_en_b cal_en vss vss}       {}
    }
    {Two-pair preamplifier} {
        nmos Mta    {w=20u l=1u ng=2}    {tail_a nbias vss vss}           {}
        nmos Mtb    {w=20u l=1u ng=2}    {tail_b nbias vss vss}           {}
        nmos Mtca   {w=20u l=0.5u ng=2}  {src_a ncascode tail_a vss}      {cascode: the pairs sit a target apart in common mode}
        nmos Mtcb   {w=20u l=0.5u ng=2}  {src_b ncascode tail_b vss}      {}
        nmos Ma1    {w=120u l=1u ng=12}  {pa_n out_p src_a vss}           {W*L 120 um2: 0.36 mV Vt sigma}
        nmos Ma2    {w=120u l=1u ng=12}  {pa_p ref_p src_a vss}           {}
        nmos Mb1    {w=120u l=1u ng=12}  {pa_p out_n src_b vss}           {}
        nmos Mb2    {w=120u l=1u ng=12}  {pa_n ref_n src_b vss}           {}
        rppd Rlp    {w=2e-6 l=50e-6 b=0 body=vss} {vdd pa_p}              {R: 6.5k, 0.17 V at 26 uA keeps Ma in saturation at fast_hot}
        rppd Rln    {w=2e-6 l=50e-6 b=0 body=vss} {vdd pa_n}              {}
        cmim Ckick_p {w=25.8u l=25.8u}   {pa_p vss}                       {1 pF, first-stage pole near 20 MHz}
        cmim Ckick_n {w=25.8u l=25.8u}   {pa_n vss}                       {}
    }
    {Gain stage} {
        nmos Mtg    {w=20u l=1u ng=2}    {tail_g nbias vss vss}           {}
        nmos Mtcg   {w=20u l=0.5u ng=2}  {src_g ncascode tail_g vss}      {}
        nmos Mg1    {w=80u l=1u ng=8}    {pg_n pa_p src_g vss}            {W*L 80 um2: 0.4 mV over the first stage's gain}
        nmos Mg2    {w=80u l=1u ng=8}    {pg_p pa_n src_g vss}            {}
        rppd Rgp    {w=1e-6 l=60e-6 b=0 body=vss} {vdd pg_p}              {R: 15.6k, 0.2 V at 12.5 uA}
        rppd Rgn    {w=1e-6 l=60e-6 b=0 body=vss} {vdd pg_n}              {}
        cmim Ckick_gp {w=25.8u l=25.8u}  {pg_p vss}                       {1 pF, holds the latch inputs through the kick}
        cmim Ckick_gn {w=25.8u l=25.8u}  {pg_n vss}                       {}
    }
    {StrongARM latch} {
        nmos Mt     {w=8u l=0.13u ng=2}  {tail clk vss vss}               {}
        nmos Mia    {w=64u l=0.5u ng=8}  {di_a pg_p tail vss}             {W*L 32 um2: latch offset under preamp gain}
        nmos Mib    {w=64u l=0.5u ng=8}  {di_b pg_n tail vss}             {}
        nmos Mna    {w=8u l=0.5u ng=2}   {lat_a lat_b di_a vss}           {}
        nmos Mnb    {w=8u l=0.5u ng=2}   {lat_b lat_a di_b vss}           {}
        pmos Mpa    {w=8u l=0.5u ng=2}   {lat_a lat_b vdd vdd}            {}
        pmos Mpb    {w=8u l=0.5u ng=2}   {lat_b lat_a vdd vdd}            {}
        pmos Mra    {w=1u l=0.13u ng=1}  {lat_a clk vdd vdd}              {}
        pmos Mrb    {w=1u l=0.13u ng=1}  {lat_b clk vdd vdd}              {}
        pmos Mrda   {w=1u l=0.13u ng=1}  {di_a clk vdd vdd}               {}
        pmos Mrdb   {w=1u l=0.13u ng=1}  {di_b clk vdd vdd}               {}
    }
    {Latch buffers and SR latch} {
        pmos Mia1   {w=1u l=0.13u ng=1}  {set_a lat_a vdd vdd}            {}
        nmos Mia2   {w=0.5u l=0.13u ng=1} {set_a lat_a vss vss}           {}
        pmos Mib1   {w=1u l=0.13u ng=1}  {set_b lat_b vdd vdd}            {}
        nmos Mib2   {w=0.5u l=0.13u ng=1} {set_b lat_b vss vss}           {}
        pmos Mq1    {w=2u l=0.13u ng=1}  {q_s1 set_a vdd vdd}             {}
        pmos Mq2    {w=2u l=0.13u ng=1}  {q_s2 cmp_b q_s1 vdd}            {}
        pmos Mq3    {w=2u l=0.13u ng=1}  {cmp_int cal_en_b q_s2 vdd}      {}
        nmos Mq4    {w=0.5u l=0.13u ng=1} {cmp_int set_a vss vss}         {}
        nmos Mq5    {w=0.5u l=0.13u ng=1} {cmp_int cmp_b vss vss}         {}
        nmos Mq6    {w=0.5u l=0.13u ng=1} {cmp_int cal_en_b vss vss}      {}
        pmos Mh1    {w=2u l=0.13u ng=1}  {h_s1 set_b vdd vdd}             {}
        pmos Mh2    {w=2u l=0.13u ng=1}  {h_s2 cmp_int h_s1 vdd}          {}
        pmos Mh3    {w=2u l=0.13u ng=1}  {cmp_b vss h_s2 vdd}             {}
        nmos Mh4    {w=0.5u l=0.13u ng=1} {cmp_b set_b vss vss}           {}
        nmos Mh5    {w=0.5u l=0.13u ng=1} {cmp_b cmp_int vss vss}         {}
        nmos Mh6    {w=0.5u l=0.13u ng=1} {cmp_b vss vss vss}             {}
        buf  xbuf   {}                   {cmp cmp_int}                    {}
    }
    {Estimated wire loads} {
        cpara Cw_out_p   {C=10f}  {out_p vss}    {}
        cpara Cw_out_n   {C=10f}  {out_n vss}    {}
        cpara Cw_ref_p   {C=10f}  {ref_p vss}    {}
        cpara Cw_ref_n   {C=10f}  {ref_n vss}    {}
        cpara Cw_icmp    {C=10f}  {icmp vss}     {}
        cpara Cw_nbias   {C=5f}   {nbias vss}    {}
        cpara Cw_ncascode {C=3f}  {ncascode vss} {}
        cpara Cw_src_a   {C=3f}   {src_a vss}    {}
        cpara Cw_src_b   {C=3f}   {src_b vss}    {}
        cpara Cw_pa_p    {C=3f}   {pa_p vss}     {}
        cpara Cw_pa_n    {C=3f}   {pa_n vss}     {}
        cpara Cw_src_g   {C=3f}   {src_g vss}    {}
        cpara Cw_pg_p    {C=3f}   {pg_p vss}     {}
        cpara Cw_pg_n    {C=3f}   {pg_n vss}     {}
        cpara Cw_tail    {C=2f}   {tail vss}     {}
        cpara Cw_lat_a   {C=2f}   {lat_a vss}    {}
        cpara Cw_lat_b   {C=2f}   {lat_b vss}    {}
        cpara Cw_set_a   {C=1f}   {set_a vss}    {}
        cpara Cw_set_b   {C=1f}   {set_b vss}    {}
        cpara Cw_cmp_int {C=2f}   {cmp_int vss}  {}
        cpara Cw_cmp_b   {C=2f}   {cmp_b vss}    {}
        cpara Cw_cal_en  {C=5f}   {cal_en vss}   {}
        cpara Cw_clk     {C=5f}   {clk vss}      {}
    }
}

# ---- writer -------------------------------------------------------------------

proc attributes {kind name size} {
    switch $kind {
        nmos  { return "name=$name $size m=1 model=sg13_lv_nmos spiceprefix=X" }
        pmos  { return "name=$name $size m=1 model=sg13_lv_pmos spiceprefix=X" }
        rppd  { return "name=$name $size m=1 model=rppd spiceprefix=X" }
        cpara { return "name=$name model=cparasitic $size spiceprefix=X" }
        cmim  { return "name=$name model=cap_cmim $size m=1 spiceprefix=X" }
        buf   { return "name=$name VDD=vdd VSS=vss prefix=sg13g2_" }
    }
}

proc label {x y net flip} {
    return "C {devices/lab_pin.sym} $x $y 0 $flip {name=p_[incr ::labels] sig_type=std_logic lab=$net}"
}

set labels 0
set out {}
lappend out "v {xschem version=3.4.8RC file_version=1.2}"
lappend out "G {}"
lappend out "K {}"
lappend out "V {}"
lappend out "S {}"
lappend out "E {}"
lappend out "T {* ----------------------------------------------------------------------------} 0 -260 0 0 0.3 0.3 {}"
lappend out "T {* comparator.sch      Preamplified StrongARM comparator (typed out by comparator.tcl)} 0 -230 0 0 0.3 0.3 {}"
lappend out "T {* ----------------------------------------------------------------------------} 0 -200 0 0 0.3 0.3 {}"

set x 0
foreach {kind net} $ports {
    lappend out "C {devices/$kind.sym} $x -120 0 0 {name=p_[incr labels] lab=$net}"
    incr x 120
}

set y 0
foreach {title rows} $groups {
    lappend out "T {---- $title ----} 0 $y 0 0 0.4 0.4 {}"
    incr y 120
    set x 0
    foreach {kind name size nets note} $rows {
        lappend out "C {$symbol($kind)} $x $y 0 0 {[attributes $kind $name $size]}"
        foreach offset $pins($kind) net $nets {
            lassign $offset dx dy
            lappend out [label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx < 0 ? 0 : 1}]]
        }
        if {$note ne ""} {
            lappend out "T {$note} [expr {$x - 40}] [expr {$y + 50}] 0 0 0.2 0.2 {}"
        }
        incr x 260
        if {$x > 2600} {
            set x 0
            incr y 200
        }
    }
    incr y 260
}

set handle [open [file join $here comparator.sch] w]
puts $handle [join $out \n]
close $handle
