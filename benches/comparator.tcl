# ----------------------------------------------------------------------------
# comparator.tcl      Comparator offset at the IP's strobe and loop levels
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] model_runs.tcl]

namespace eval offset {
    # ---- bias and strobe, as in the IP
    variable bias_code   14
    variable settle      400e-9
    variable period      150e-9
    variable high        50e-9
    variable edge        0.2e-9
    variable clock_load  190e-15
    variable output_load 5e-15
    variable source_ohms 140
    variable step_load   200e-15

    # ---- servo: residual steps (V) of the search, then of the tracking
    variable search_steps {8e-3 4e-3 2e-3 1e-3}
    variable track_step   0.5e-3
    variable track_count  9
    variable servo_window 70e-9
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ---- balance ----------------------------------------------------------------

# The replica outputs' common mode at the code whose residual lies nearest
# balance, from one DC sweep of the code over 0 to 31 with calibration
# enabled, on the schematics of the replica and its bias. The comparator's
# bias current, into a copy of its bias diode, and the string's gate voltage
# are read at the IP's code. The code drives the kit buffers through
# behavioural bits, so each point starts from the one before and no
# operating point has to be found from zero.
proc offset::balance {setup} {
    variable bias_code
    dict with setup {}
    set data [file join $folder balance.dat]
    set bits {}
    foreach bit {4 3 2 1 0} {
        set weight [expr {1 << $bit}]
        lappend bits "bbit$bit bit$bit 0 v = $dvdd * (floor((v(code) + 0.5) / $weight)\
            - 2 * floor((v(code) + 0.5) / [expr {2 * $weight}]))" \
            "xbuffer$bit code$bit bit$bit dvdd 0 sg13g2_buf_1"
    }
    set lines [list \
        "* Replica balance against the code" \
        ".include $header" \
        ".include $netlist" \
        {*}[lmap cell {lna_core bias_dac} {
            string cat ".include " [file join $powerup::root build xschem ${cell}_schematic.spice]}] \
        "vsupply  vdd_source  0 dc $vdd" \
        "rsupply  vdd_source  vdd 0.2" \
        "vdsupply dvdd        0 dc $dvdd" \
        "iiref    vdd iref dc $iref" \
        "vcode    code 0 dc 0" \
        {*}$bits \
        "venable  enable 0 dc $dvdd" \
        "xenable  cal_en enable dvdd 0 sg13g2_buf_2" \
        "vswap    swap_in 0 dc 0" \
        "xswap    swap swap_in dvdd 0 sg13g2_buf_1" \
        "xbias    iref code4 code3 code2 code1 code0 cal_en vbias vcas nmb tail_p tail_n\
                  icmp rcas vstring vdd 0 bias_dac_schematic" \
        "xinput   0 g vbias 0 input_bias" \
        "xcore    g 0 out vcas vbias nmb rin_p rin_n cmp_p cmp_n tail_p tail_n rcas gain_lo\
                  vdd 0 lna_core_schematic" \
        "rgain_lo gain_lo 0 1k" \
        "xstring  swap vstring rin_p rin_n ref_p ref_n vdd 0 cal_ref" \
        "vsense   icmp icmp_load dc 0" \
        "xdiode   icmp_load icmp_load vdd vdd sg13_lv_pmos w=10u l=1u ng=1" \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "dc vcode 0 31 1" \
        "let residual = v(cmp_p) - v(cmp_n) - v(ref_p) + v(ref_n)" \
        "let common = (v(cmp_p) + v(cmp_n)) / 2" \
        "let sink = -i(vsense)" \
        "set wr_singlescale" \
        "wrdata $data residual common sink v(vstring)" \
        ".endc" ".end"]
    rfss::run $folder balance [join $lines \n]

    set rows [transient::read_table $data 5]
    model_runs::complete $rows "balance"
    set code [model_runs::nearest [lmap row $rows {lrange $row 0 1}]]
    lassign [lindex $rows $bias_code] - - - sink string
    if {$sink <= 0} {
        error "offset: bias_dac sinks $sink A from the comparator"
    }
    dict create code $code common [lindex $rows $code 2] sink $sink string $string
}

# ---- servo ------------------------------------------------------------------

# The schematic comparator strobed by the kit buffer that drives cmp_clk in
# the IP and compared with cal_ref's taps, with its replica-side inputs at
# the balance common mode. A bench servo moves their difference after each
# strobe, up while the comparator reads the replica below the target and down
# otherwise: by halving steps from balance, then by track_step for
# track_count strobes, so that it swings across the trip both ways. Each move
# is a charge into the servo capacitor in a window of the reset phase, when
# the SR latch holds the decision. bias_dac's comparator current and string
# gate voltage are held at their operating point, which saves about two
# fifths of the run's time and moved the trip by 0.12 mV against bias_dac's
# schematic in the run (fast_hot, no mismatch). The target is read from the
# taps at the operating point and added to the servo. Returns the tracking
# strobes as pairs of {residual below}, residual in mV at the pins.
proc offset::servo {setup balance} {
    variable settle
    variable period
    variable high
    variable edge
    variable clock_load
    variable output_load
    variable source_ohms
    variable step_load
    variable search_steps
    variable track_step
    variable track_count
    variable servo_window
    dict with setup {}

    # step size against time, changed after each strobe's window
    set steps   [concat $search_steps [lrepeat $track_count $track_step]]
    set strobes [llength $steps]
    set points  {}
    set index   0
    foreach step $steps {
        set start [expr {$index ? $settle + ($index - 1) * $period + $servo_window + 20e-9 : 0}]
        lappend points $start $step \
                       [expr {$settle + $index * $period + $servo_window + 19e-9}] $step
        incr index
    }
    set stop [expr {$settle + ($strobes - 0.5) * $period}]

    # window area 9 ns of a 1 V pulse; 1 pF takes step volts in it
    set window [expr {$settle + $servo_window}]
    set scale  [expr {1e-12 / 9e-9}]
    set data   [file join $folder servo.dat]
    set lines [list \
        "* Comparator at the IP's levels, offset by a servo" \
        ".include $header" \
        ".include $netlist" \
        ".include [file join $powerup::root build xschem comparator_schematic.spice]" \
        "vsupply  vdd  0 dc $vdd" \
        "vdsupply dvdd 0 dc $dvdd" \
        "venable  enable 0 dc $dvdd" \
        "xenable  cal_en enable dvdd 0 sg13g2_buf_2" \
        "vswap    swap_in 0 dc 0" \
        "xswap    swap swap_in dvdd 0 sg13g2_buf_1" \
        "iicmp    icmp 0 dc [dict get $balance sink]" \
        "vvstring vstring 0 dc [dict get $balance string]" \
        "xstring  swap vstring rin_p rin_n ref_p ref_n vdd 0 cal_ref" \
        "cstep_p  rin_p 0 $step_load" \
        "cstep_n  rin_n 0 $step_load" \
        "vstep    step 0 pwl([join $points])" \
        "vwindow  window 0 pulse(0 1 $window 1n 1n 8n $period)" \
        "bservo   0 servo i = $scale * v(step) * v(window) * tanh(40 * (v(cmp) - [expr {$dvdd / 2}]))" \
        "cservo   servo 0 1p" \
        "vcommon  common 0 dc [dict get $balance common]" \
        "vtarget_p target_p common dc 0" \
        "vtarget_n target_n common dc 0" \
        "eservo_p out_p_source target_p servo 0 0.5" \
        "eservo_n out_n_source target_n servo 0 -0.5" \
        "rout_p   out_p_source out_p $source_ohms" \
        "rout_n   out_n_source out_n $source_ohms" \
        "vclock   clock 0 pulse(0 $dvdd $settle $edge $edge [expr {$high - $edge}] $period)" \
        "xstrobe  cmp_clk clock dvdd 0 sg13g2_buf_2" \
        "cclock   cmp_clk 0 $clock_load" \
        "xdut     out_p ref_p out_n ref_n cmp_clk cal_en icmp cmp vdd 0 comparator_schematic" \
        "cload    cmp 0 $output_load" \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "op" \
        "let half = (v(ref_p) - v(ref_n)) / 2" \
        "alter vtarget_p dc = half" \
        "alter vtarget_n dc = -half" \
        "save v(cmp_clk) v(cmp) v(out_p) v(out_n) v(ref_p) v(ref_n)" \
        "tran 1n $stop 0 1n" \
        "let residual = v(out_p) - v(out_n) - v(ref_p) + v(ref_n)" \
        "set wr_singlescale" \
        "wrdata $data v(cmp_clk) residual v(cmp)" \
        ".endc" ".end"]
    rfss::run $folder servo [join $lines \n]

    # cmp is high while the replica lies below the target
    set rows     [transient::read_table $data 4]
    set clock    [lmap row $rows {list [lindex $row 0] [lindex $row 1]}]
    set residual [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]
    set decision [lmap row $rows {list [lindex $row 0] [lindex $row 3]}]
    set times [transient::crossings $clock 1 [expr {$dvdd / 2}] rise]
    if {[llength $times] != $strobes} {
        error "offset: the servo ran [llength $times] strobes, not $strobes"
    }
    lrange [powerup::strobe_pairs $times $residual $decision 1 $vdd $period] \
        [llength $search_steps] end
}

# ---- figures ----------------------------------------------------------------

# The input offset is the middle of the bracket that the tracking strobes
# read, between the largest residual read below the target and the smallest
# read above it. The servo crosses the trip both ways, so the bracket's
# middle is the mean of the upward and downward flips.
set setup   [powerup::corner]
set balance [offset::balance $setup]
report balance_code [dict get $balance code]
report common_v     [dict get $balance common]
report bias_ua      [expr {1e6 * [dict get $balance sink]}]

lassign [transient::trip_bracket [offset::servo $setup $balance]] lower upper
if {$lower eq "" || $upper eq ""} {
    error "offset: the servo did not cross the trip both ways"
}
report bracket_low_mv  $lower
report bracket_high_mv $upper
report offset_mv       [expr {($lower + $upper) / 2.0}]
report cpu_s           $rfss::cpu_seconds
