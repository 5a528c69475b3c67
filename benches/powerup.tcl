# ----------------------------------------------------------------------------
# powerup.tcl         Power-up and calibration transient of Ormeta
# ----------------------------------------------------------------------------

package require Tcl 8.6
set powerup_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $powerup_root benches rf_small_signal.tcl]
source [file join $powerup_root meas tone.tcl]
source [file join $powerup_root meas transient.tcl]

namespace eval powerup {
    variable root $::powerup_root

    # ---- bench timing (s)
    variable period       50e-9
    variable supply_ramp  100e-9
    variable reset_time   300e-9
    variable power_window 100e-9
    variable max_step     5e-9

    # The tone starts late enough for a search of 40 cycles, the
    # specification's limit, to leave the power window after done. Its
    # window holds whole periods, or the DC of rf_out leaks into the
    # correlation.
    variable tone_start   2.45e-6
    variable tone_settle  4e-9
    variable tone_periods 30
    variable tone_hz      2.44e9
    variable tone_emf     5e-3

    # The tone is cancelled at a whole period after its window, and the
    # gain mode is raised shortly after, with the code held.
    variable mode_delay   2e-9
    variable mode_settle  30e-9

    variable code_bits {code4 code3 code2 code1 code0}
}

# ---- corner --------------------------------------------------------------

# The corner that signoff gives the command, as a dict of header, netlist,
# folder, supplies and reference current.
proc powerup::corner {{iref 50e-6}} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "powerup: $name is not set"
        }
    }
    set dvdd $::env(SIGNOFF_VDD)
    if {[info exists ::env(SIGNOFF_DVDD)] && $::env(SIGNOFF_DVDD) ne ""} {
        set dvdd $::env(SIGNOFF_DVDD)
    }
    variable root
    dict create \
        header   [file normalize $::env(SIGNOFF_HEADER)] \
        netlist  [file normalize $::env(SIGNOFF_NETLIST)] \
        folder   [file normalize $::env(SIGNOFF_DIR)] \
        vdd      $::env(SIGNOFF_VDD) \
        dvdd     $dvdd \
        iref     $iref \
        includes [list [file join $root spice package.spice] \
                       [file join $root spice sar_cosim.spice] \
                       [file join $root spice ormeta.spice]]
}

# Reference current from a bench's command line (--iref A), 50 uA by default.
proc powerup::iref_option {arguments bench} {
    set iref 50e-6
    foreach {option value} $arguments {
        switch -- $option {
            --iref  { set iref $value }
            default { error "$bench: unknown option $option" }
        }
    }
    return $iref
}

# ---- bench sources -------------------------------------------------------

# Supplies, reference current and control pins, each through a real source
# impedance. In the transient the supplies and the reference ramp up with
# real edges, and the small-signal decks hold them at their final values.
# The gain mode is the setup's gain_lo (0 by default), or in the transient
# rises at the setup's mode_time.
proc powerup::sources {setup ramped} {
    variable supply_ramp
    variable reset_time
    dict with setup {}
    set mode [expr {[dict exists $setup gain_lo] ? [dict get $setup gain_lo] : 0}]
    if {$mode ni {0 1}} {
        error "powerup: gain_lo '$mode' is neither 0 nor 1"
    }
    if {$ramped && [dict exists $setup mode_time]} {
        set mode_wave "pwl(0 0 $mode_time 0 [expr {$mode_time + 1e-9}] $dvdd)"
    } else {
        set mode_wave "dc [expr {$mode * $dvdd}]"
    }
    if {$ramped} {
        set vdd_wave  "pwl(0 0 $supply_ramp $vdd)"
        set dvdd_wave "pwl(0 0 $supply_ramp $dvdd)"
        set iref_wave "pwl(0 0 $supply_ramp $iref)"
    } else {
        set vdd_wave  "dc $vdd"
        set dvdd_wave "dc $dvdd"
        set iref_wave "dc $iref"
    }
    join [list \
        "vsupply  vdd_source  0 $vdd_wave" \
        "rsupply  vdd_source  vdd 0.2" \
        "vdsupply dvdd_source 0 $dvdd_wave" \
        "rdsupply dvdd_source dvdd 0.2" \
        "iiref    0 iref $iref_wave" \
        "rirefsh  iref 0 10meg" \
        "cirefsh  iref 0 1p" \
        "vreset   reset_source 0 pwl(0 0 $reset_time 0 [expr {$reset_time + 2e-9}] $dvdd)" \
        "rreset   reset_source rst_n 1k" \
        "vband    band_source 0 dc {band_sel*$dvdd}" \
        "rband    band_source band 1k" \
        "vgain    gain_source 0 $mode_wave" \
        "rgain    gain_source gain_lo 1k" \
    ] \n
}

# ---- power-up transient --------------------------------------------------

# Writes and runs the power-up transient of the whole circuit, with the SAR
# under d_cosim. With tone set, a 2.44 GHz tone starts after the calibration,
# and after its measurement window the tone is cancelled and gain_lo rises.
# Returns the folder's data files as a dict.
proc powerup::transient {setup name tone} {
    variable root
    variable period
    variable tone_start
    variable tone_settle
    variable tone_periods
    variable tone_hz
    variable tone_emf
    variable max_step
    variable code_bits
    set folder [dict get $setup folder]
    set vvp [file join $root build sar sar.vvp]
    if {![file exists $vvp]} {
        error "powerup: $vvp is missing, run make sar"
    }

    # ngspice lowercases d_cosim's sim_args, so a checkout path with a capital
    # letter would lose the logic. A copy in the work folder, where ngspice
    # runs, is named by a relative path in lower case.
    file copy -force $vvp [file join $folder sar.vvp]

    # ngspice cuts trtol from 7 to 1 in a deck with XSPICE devices. The
    # search runs at the stock 7, which moves no strobe's residual by more
    # than 1 uV, and the tone's window goes back to 1, because gear reads the
    # tone gain 0.17 dB low at 7. The step limit thins the idle stretches
    # while edges and strobes keep their fine steps. It moves some strobes by
    # 0.3 ns, since the SAR sees the clock's 1 ns edge at the analog time
    # points.
    #
    # The run integrates by the trapezoidal rule, which takes a fifth fewer
    # Newton iterations than gear and moved no strobe's residual by more
    # than 2 uV (cal bench, tt). Gear's damping had read the tone 0.10 dB
    # under the AC deck's gain at the same code, and trap reads it 0.04 dB
    # under (lna bench, tt).
    #
    # A second source cancels the tone at a whole number of periods, where
    # both start from zero, so the mode change after the window runs at the
    # coarse tolerance again.
    if {$tone} {
        lassign [mode_times] quiet mode_time stop
        dict set setup mode_time $mode_time
        set source [join [list \
            "vemf  tone 0 dc 0 sin(0 $tone_emf $tone_hz $tone_start)" \
            "vquiet emf tone dc 0 sin(0 [expr {-$tone_emf}] $tone_hz $quiet)"] \n]
        set analysis [list \
            "stop when time = $tone_start" \
            "stop when time = $quiet" \
            "tran 1n $stop 0 $max_step" \
            "unset xtrtol" \
            "resume" \
            "set xtrtol=7" \
            "resume"]
    } else {
        set stop $tone_start
        set source "vemf emf 0 dc 0"
        set analysis [list "tran 1n $stop 0 $max_step"]
    }
    set codes [lmap bit $code_bits {string cat "v(xdut.xanalog.$bit)"}]
    set files [dict create \
        control [file join $folder ${name}_control.dat] \
        strobe  [file join $folder ${name}_strobe.dat] \
        codes   [file join $folder ${name}_codes.dat] \
        analog  [file join $folder ${name}_vdd.dat] \
        digital [file join $folder ${name}_dvdd.dat] \
        replica [file join $folder ${name}_replica.dat] \
        decision [file join $folder ${name}_decision.dat] \
        output  [file join $folder ${name}_output.dat] \
        mode    [file join $folder ${name}_mode.dat]]

    set dut [join [list \
        ".param sar_vvp=\"sar.vvp\"" \
        [sources $setup 1] \
        "vclock   clock_source 0 pulse(0 [dict get $setup dvdd] 0 1n 1n [expr {$period / 2 - 1e-9}] $period)" \
        "rclock   clock_source clk 50" \
        "xdut rf_in rf_src rf_out band gain_lo iref clk rst_n done vdd dvdd 0 ormeta"] \n]
    set lines [list \
        [rfss::frame [dict merge $setup [dict create dut $dut]] $tone_hz 0] \
        $source \
        "rsource  emf port 50" \
        "" \
        ".control" \
        "set num_threads=1" \
        "option method=trap reltol=1e-4" \
        "set xtrtol=7" \
        "save v(clk) v(rst_n) v(done) v(rf_out) v(vdd) v(dvdd) i(vsupply) i(vdsupply)\
              [join $codes] v(xdut.xanalog.cmp_clk) v(xdut.xanalog.cmp_p) v(xdut.xanalog.cmp_n)\
              v(xdut.xanalog.ref_p) v(xdut.xanalog.ref_n) v(xdut.cmp) v(gain_lo) v(xdut.xanalog.vcas)" \
        {*}$analysis \
        "set wr_singlescale" \
        "wrdata [dict get $files control] v(clk) v(rst_n) v(done)" \
        "wrdata [dict get $files strobe] v(xdut.xanalog.cmp_clk)" \
        "wrdata [dict get $files codes] [join $codes]" \
        "wrdata [dict get $files analog] v(vdd) i(vsupply)" \
        "wrdata [dict get $files digital] v(dvdd) i(vdsupply)" \
        "let residual = (v(xdut.xanalog.cmp_p) - v(xdut.xanalog.ref_p)) - (v(xdut.xanalog.cmp_n) - v(xdut.xanalog.ref_n))" \
        "let common = (v(xdut.xanalog.cmp_p) + v(xdut.xanalog.cmp_n) - v(xdut.xanalog.ref_p) - v(xdut.xanalog.ref_n)) / 2" \
        "wrdata [dict get $files replica] residual common" \
        "wrdata [dict get $files decision] v(xdut.cmp)" \
        "wrdata [dict get $files output] v(rf_out)" \
        "wrdata [dict get $files mode] v(gain_lo) v(xdut.xanalog.vcas)" \
        ".endc" \
        ".end"]
    cosim_loaded [rfss::run $folder $name [join $lines \n]]
    return $files
}

# Times at which the tone is cancelled, gain_lo rises and the transient
# stops.
proc powerup::mode_times {} {
    variable tone_start
    variable tone_settle
    variable tone_periods
    variable tone_hz
    variable mode_delay
    variable mode_settle
    set periods [expr {ceil(($tone_settle + double($tone_periods) / $tone_hz) * $tone_hz - 1e-6)}]
    set quiet [expr {$tone_start + $periods / $tone_hz}]
    set mode_time [expr {$quiet + $mode_delay}]
    list $quiet $mode_time [expr {$mode_time + $mode_settle}]
}

# ngspice only warns when d_cosim cannot load the logic, and the transient
# then runs with the register outputs stuck, so these warnings stop the bench.
proc powerup::cosim_loaded {log} {
    if {[regexp -line -- {Unable to open input file} $log]} {
        error "powerup: d_cosim could not open the SAR logic (Unable to open input file in the ngspice log)"
    }
    if {[regexp -line -- {mismatched XSPICE/co-simulator (input|output) counts} $log]} {
        error "powerup: d_cosim loaded no SAR logic (mismatched XSPICE/co-simulator counts in the ngspice log)"
    }
}

# ---- transient figures ---------------------------------------------------

# Rows of {time v1 v2 ...} of a wrdata file written on a single scale.
proc powerup::table {path count} {
    transient::read_table $path [expr {$count + 1}]
}

# Value of column index at the last row at or before time.
proc powerup::value_at {rows index time} {
    set value ""
    foreach row $rows {
        if {[lindex $row 0] > $time} break
        set value [lindex $row $index]
    }
    if {$value eq ""} {
        error "powerup: no sample at or before $time s"
    }
    return $value
}

# Code of bit levels given MSB first, each above or below half the supply.
proc powerup::code_of {levels supply} {
    if {![llength $levels] || $supply <= 0} {
        error "powerup: no bit levels, or supply $supply"
    }
    set code 0
    foreach level $levels {
        if {![rf::finite $level]} {
            error "powerup: bit level '$level' is not a number"
        }
        set code [expr {2 * $code + ($level > $supply / 2 ? 1 : 0)}]
    }
    return $code
}

# Code held by the driver outputs at a time, from rows of {time bit4 ...
# bit0}.
proc powerup::code_at {codes time supply} {
    set count [expr {[llength [lindex $codes 0]] - 1}]
    set levels {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend levels [value_at $codes $index $time]
    }
    code_of $levels $supply
}

# Figures of the calibration: cycles, settled code, the time done rose, the
# replica's residual at the last strobe and the comparator's trip in each
# search.
proc powerup::calibration {setup files} {
    variable code_bits
    set dvdd [dict get $setup dvdd]
    set figures [dict create]
    set control [table [dict get $files control] 3]
    dict set figures cal_cycles [transient::cycle_count [dict get $files control] $dvdd]
    set done_time [lindex [transient::crossings $control 3 [expr {$dvdd / 2}] rise] 0]
    dict set figures done_time $done_time

    # Settled code, read from the driver outputs after done.
    set codes [table [dict get $files codes] [llength $code_bits]]
    dict set figures cal_code [code_at $codes [expr {$done_time + 20e-9}] $dvdd]

    # Residual just before the last strobe rises.
    set strobes [transient::crossings [table [dict get $files strobe] 1] 1 [expr {$dvdd / 2}] rise]
    if {![llength $strobes]} {
        error "powerup: the comparator was never strobed"
    }
    set strobe [lindex $strobes end]
    set residual [table [dict get $files replica] 2]
    dict set figures residual_mv [expr {1e3 * [value_at $residual 1 [expr {$strobe - 1e-9}]]}]

    # Replica outputs' common mode less the target taps', at the last strobe
    # and the largest at any strobe.
    dict set figures common_mv [expr {1e3 * [value_at $residual 2 [expr {$strobe - 1e-9}]]}]
    dict set figures common_worst_mv [tcl::mathfunc::max {*}[lmap time $strobes {
        expr {1e3 * abs([value_at $residual 2 [expr {$time - 1e-9}]])}
    }]]

    # Trip of each search, bracketed by its strobes in the replica's frame.
    # The second search reverses the step and exchanges the target taps, so
    # its residual and its decision are both inverted there.
    variable period
    set bits [llength $code_bits]
    if {[llength $strobes] != 2 * $bits} {
        error "powerup: [llength $strobes] strobes, not the [expr {2 * $bits}] of two searches"
    }
    set decision [table [dict get $files decision] 1]
    set brackets {}
    set ends {}
    foreach sign {1 -1} first [list 0 $bits] {
        set times [lrange $strobes $first [expr {$first + $bits - 1}]]
        set pairs [strobe_pairs $times $residual $decision $sign [dict get $setup vdd] $period]
        lappend brackets [transient::trip_bracket $pairs]

        # each search's own code, from its last trial and decision
        set trial [code_at $codes [expr {[lindex $times end] - 1e-9}] $dvdd]
        lappend ends [search_end $trial [lindex $pairs end 1]]
    }
    dict set figures search_codes $ends
    dict set figures open_searches [open_searches $brackets $ends $bits]

    # The searches' mean trip lies between the means of their bounds, a
    # bracket about one code step wide, and the trip residual is the point
    # of that bracket nearest balance. A search that read one way only, as
    # a railed loop does, leaves its side of the bracket open.
    foreach side {0 1} name {trip_lower_mv trip_upper_mv} {
        lassign [lmap bracket $brackets {lindex $bracket $side}] one two
        set bound($side) [expr {$one eq "" || $two eq "" ? "" : ($one + $two) / 2.0}]
        if {$bound($side) ne ""} {
            dict set figures $name $bound($side)
        }
    }
    dict set figures trip_residual_mv [transient::nearest_balance $bound(0) $bound(1)]
    return $figures
}

# Code a search ends at, from its last trial, whose least significant bit
# is set, and that trial's reading: a bit is kept while the replica reads
# below the target.
proc powerup::search_end {trial below} {
    if {![string is integer -strict $trial] || !($trial & 1)} {
        error "powerup: the last trial '$trial' of a search does not set the least significant bit"
    }
    if {$below ni {0 1}} {
        error "powerup: the last reading '$below' is neither 0 nor 1"
    }
    expr {$below ? $trial : $trial - 1}
}

# Searches that leave the replica's crossing unbracketed: those that read
# one way only, so a side of their trip bracket is open, and those that end
# at an end of the code range.
proc powerup::open_searches {brackets ends bits} {
    if {[llength $brackets] != [llength $ends] || ![llength $ends]} {
        error "powerup: [llength $brackets] brackets for [llength $ends] searches"
    }
    set top [expr {(1 << $bits) - 1}]
    set count 0
    foreach bracket $brackets end $ends {
        lassign $bracket lower upper
        if {$lower eq "" || $upper eq "" || $end <= 0 || $end >= $top} {
            incr count
        }
    }
    return $count
}

# Strobes as pairs of {residual below} in the replica's frame: the residual
# (mV) just before each strobe, and the comparator's level half a clock
# period after it. sign is -1 where the step is reversed and the target taps
# exchanged, which inverts both.
proc powerup::strobe_pairs {times residual decision sign supply period} {
    lmap time $times {
        set level [value_at $decision 1 [expr {$time + $period / 2}]]
        list [expr {$sign * 1e3 * [value_at $residual 1 [expr {$time - 1e-9}]]}] \
             [expr {($level > $supply / 2) == ($sign > 0)}]
    }
}

# The mode change after the tone: the code on the drivers at the end of the
# run less the settled code, the level that gain_lo reached, and the
# largest dip of vcas after the change.
proc powerup::mode_change {setup files settled} {
    variable code_bits
    lassign [mode_times] quiet mode_time stop
    set dvdd [dict get $setup dvdd]
    set codes [table [dict get $files codes] [llength $code_bits]]
    set last [lindex $codes end 0]
    if {$last < $stop - 1e-9} {
        error "powerup: the transient ended at $last s, before $stop s"
    }
    set mode [table [dict get $files mode] 2]
    set before [value_at $mode 2 $mode_time]
    set lowest $before
    foreach row $mode {
        if {[lindex $row 0] > $mode_time} {
            set lowest [expr {min($lowest, [lindex $row 2])}]
        }
    }
    dict create \
        mode_code_change [expr {[code_at $codes $last $dvdd] - $settled}] \
        mode_level       [expr {[value_at $mode 1 $last] / $dvdd}] \
        mode_vcas_dip_mv [expr {1e3 * ($before - $lowest)}]
}

# Idle supply power after done, over the window before the tone starts.
proc powerup::power_mw {files done_time} {
    variable power_window
    variable tone_start
    set stop $tone_start
    set start [expr {$stop - $power_window}]
    if {$start < $done_time + 50e-9} {
        error "powerup: done at $done_time s leaves no idle window before the tone"
    }
    set analog  [transient::supply_power [dict get $files analog] $start $stop -1]
    set digital [transient::supply_power [dict get $files digital] $start $stop -1]
    expr {1e3 * ($analog + $digital)}
}

# Tone gain, referred to the available voltage of the 50 ohm source.
proc powerup::tone_gain_db {files done_time} {
    variable tone_start
    variable tone_settle
    variable tone_periods
    variable tone_hz
    variable tone_emf
    if {$done_time >= $tone_start} {
        error "powerup: done rose at $done_time s, after the tone started"
    }
    set samples [transient::read_table [dict get $files output] 2]
    set start [expr {$tone_start + $tone_settle}]
    set stop  [expr {$start + double($tone_periods) / $tone_hz}]
    set amplitude [tone::amplitude $samples $tone_hz $start $stop]
    expr {20.0 * log10(2.0 * $amplitude / $tone_emf)}
}

# ---- held-code device under test -----------------------------------------

# Text of the analog circuit with the register outputs held by DC sources
# ahead of the kit buffers, for the small-signal decks. With calibrating set,
# cal_en is held high as it is at a strobe. The node voltages of the held
# circuit at mid-scale come with it as nodesets.
proc powerup::held {setup code {calibrating 0} {nodesets 1}} {
    variable code_bits
    set dvdd [dict get $setup dvdd]
    set enable [expr {$calibrating ? $dvdd : 0}]
    set lines [list [sources $setup 0]]
    set index 4
    foreach bit $code_bits {
        set level [expr {($code >> $index) & 1 ? $dvdd : 0}]
        lappend lines "v${bit}_r ${bit}_r 0 $level"
        incr index -1
    }
    lappend lines \
        "vcmp_clk_r cmp_clk_r 0 0" \
        "vcal_en_r  cal_en_r 0 $enable" \
        "vswap_r    swap_r 0 0" \
        "vdone_r    done_r 0 $dvdd" \
        "xdut rf_in rf_src rf_out band gain_lo iref [join [lmap bit $code_bits {string cat ${bit}_r}]]\
              cmp_clk_r cal_en_r swap_r done_r cmp done vdd dvdd 0 ormeta_analog"
    if {$nodesets} {
        lappend lines ".include [nodesets $setup $calibrating]"
    }
    join $lines \n
}

# Nodesets of the held circuit at mid-scale, calibrating or not, in the
# setup's gain mode, written once into the work folder from an operating
# point found the usual way. From zero the first Newton step of the whole
# circuit gives NaN, so every operating point went through gmin stepping,
# about 860 iterations; from the nodesets it takes 4 to 15, and reaches the
# same solution. The low-gain decks took twice as long from the high-gain
# nodesets. Internal device nodes are left to the models.
proc powerup::nodesets {setup calibrating} {
    set folder [dict get $setup folder]
    set name nodesets_cal$calibrating
    if {[dict exists $setup gain_lo] && [dict get $setup gain_lo]} {
        append name _lo
    }
    set path [file join $folder $name.inc]
    if {[file exists $path]} {
        return $path
    }
    set listing [file join $folder $name.txt]
    set deck [dict merge $setup [dict create dut [held $setup 16 $calibrating 0]]]
    set lines [list [rfss::frame $deck 2.44e9 0] "vport port 0 0" \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "op" \
        "print all > $listing" \
        ".endc" ".end"]
    rfss::run $folder $name [join $lines \n]

    set handle [open $listing r]
    set text [read $handle]
    close $handle
    set cards {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([\w.]+)\s*=\s*(\S+)\s*$} $line -> node volts]} continue
        if {![rf::finite $volts]} {
            error "powerup: node $node holds '$volts' in the mid-scale operating point"
        }
        lappend cards ".nodeset v($node)=$volts"
    }
    if {[llength $cards] < 100} {
        error "powerup: only [llength $cards] node voltages in $listing"
    }
    set handle [open $path w]
    puts $handle [join $cards \n]
    close $handle
    return $path
}

# Saturation probes for the held circuit. The drawn core's devices are
# renumbered in its extracted netlist, so one finger of each device kind is
# copied at the core's own terminal voltages, through ideal followers that
# belong to the bench, and its margin is that of every finger like it.
proc powerup::probes {} {
    set lines {}
    foreach {name      drain               gate       source              width} {
             m1        xdut.xcore.d1       xdut.g     rf_src              5u
             m2        rf_out              xdut.vcas  xdut.xcore.d1       5u
             input_p   xdut.xcore.ndrain_p xdut.rin_p xdut.tail_p         5u
             input_n   xdut.xcore.ndrain_n xdut.rin_n xdut.tail_n         5u
             cascode_p xdut.cmp_n          xdut.rcas  xdut.xcore.ndrain_p 10u
             cascode_n xdut.cmp_p          xdut.rcas  xdut.xcore.ndrain_n 10u
    } {
        foreach terminal {drain gate source} {
            lappend lines "eprobe_${name}_$terminal probe_${name}_$terminal 0 [set $terminal] 0 1"
        }
        lappend lines "xprobe_$name probe_${name}_drain probe_${name}_gate probe_${name}_source 0\
                       sg13_lv_nmos w=$width l=0.13u ng=1 m=1"
    }

    # bias_dac is drawn too. One tail finger is copied for the margins, and
    # the return diode, the iref diode, the tail diode and the comparator's
    # sink are copied whole for their currents.
    foreach {name           model drain                    gate             source size} {
             tail_p         nmos  xdut.tail_p              xdut.xbias.ntail 0      {w=24u l=0.5u ng=1}
             tail_n         nmos  xdut.tail_n              xdut.xbias.ntail 0      {w=24u l=0.5u ng=1}
             tail_diode     nmos  xdut.xbias.ntail_drain   xdut.xbias.ntail 0      {w=192u l=0.5u ng=8}
             reference      nmos  xdut.xbias.nref          iref             0      {w=32u l=1u ng=8}
             sink_comparator nmos xdut.xbias.nsink_comparator iref          0      {w=32u l=1u ng=8}
             dac_p          pmos  xdut.xbias.ndac          xdut.xbias.ndac  vdd    {w=40u l=1u ng=2}
    } {
        foreach terminal {drain gate source} {
            lappend lines "eprobe_${name}_$terminal probe_${name}_$terminal 0 [set $terminal] 0 1"
        }
        set body [expr {$model eq "pmos" ? "probe_${name}_source" : 0}]
        lappend lines "xprobe_$name probe_${name}_drain probe_${name}_gate probe_${name}_source $body\
                       sg13_lv_$model $size m=1"
    }
    join $lines \n
}

# Vds - Vdsat of a probe or of a device of a block that stays a schematic.
proc powerup::margin {device} {
    set model "@n.$device.nsg13_lv_nmos"
    return "${model}\[vds\] - ${model}\[vdss\]"
}

# Margins of the core's input and cascode devices.
proc powerup::core_margins {} {
    lmap device {xprobe_m1 xprobe_m2} {margin $device}
}

# Margins of the replica's input, cascode and tail devices.
proc powerup::replica_margins {} {
    lmap device {xprobe_input_p xprobe_input_n xprobe_cascode_p xprobe_cascode_n
                 xprobe_tail_p xprobe_tail_n} {margin $device}
}
