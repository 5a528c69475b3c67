# ----------------------------------------------------------------------------
# model_runs.tcl      Block runs that parameterise the real-number model
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] powerup.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas compression.tcl]

namespace eval model_runs {
    variable codes {}
    for {set code 0} {$code < 32} {incr code} { lappend codes $code }

    # Codes of the low-gain runs
    variable mode_codes {0 8 16 24 31}

    # ---- compression runs
    variable compression_codes {4 16 28}
    variable tone_low_hz   2.40e9
    variable tone_high_hz  2.48e9
    variable two_tone_dbm  -24.0
    variable staircase_dbm {-16 -12 -8 -4}
    variable pair_settle   4e-9
    variable pair_window   12.5e-9
    variable step_settle   2e-9
    variable step_window   5e-9
}

# Lines that set the held register outputs to the code of the foreach
# variable named code, with the logic supply in the variable supply.
proc model_runs::code_lines {} {
    set lines {}
    foreach bit {4 3 2 1 0} {
        set weight [expr {1 << $bit}]
        lappend lines "  let bit$bit = floor(\$code/$weight) - 2*floor(\$code/[expr {2 * $weight}])" \
                      "  alter vcode${bit}_r dc = bit$bit*\$supply"
    }
    return $lines
}

# Rows of "tag value ..." lines that a deck echoed, each a list of numbers.
proc model_runs::rows {output tag count} {
    set rows {}
    foreach line [split $output \n] {
        if {[lindex $line 0] ne $tag} continue
        set values [lrange $line 1 end]
        if {[llength $values] != $count} {
            error "model_runs: '$line' holds [llength $values] values, not $count"
        }
        foreach value $values {
            if {![rf::finite $value]} {
                error "model_runs: '$line' holds '$value', not a number"
            }
        }
        lappend rows $values
    }
    return $rows
}

# Checks that a sweep came back with one row for every code, in order.
proc model_runs::complete {rows what {sweep ""}} {
    variable codes
    if {$sweep eq ""} { set sweep $codes }
    if {[lmap row $rows {expr {int([lindex $row 0])}}] ne $sweep} {
        error "model_runs: the $what sweep gave codes [lmap row $rows {lindex $row 0}], not $sweep"
    }
}

# ---- core gain, noise figure and DAC current ----------------------------------

# Gain and noise figure at one band centre over codes 0 to 31, with the probe
# copy of one M1 finger and the DAC's return diode read at each code. The
# gain is the ratio of output to input noise, which is the transfer from the
# EMF to rf_out, so one noise point a code serves both. Returns rows of
# {code gain_db nf_db m1_ids m1_gm dac_a dac_gm sink_ids sink_gm}, dac_a and
# dac_gm the return diode's current and transconductance, and the last two
# those of the DAC's iref diode, at the density of its unit sinks.
proc model_runs::core_sweep {setup key {sweep ""}} {
    variable codes
    if {$sweep eq ""} { set sweep $codes }
    set mode [expr {[dict exists $setup gain_lo] && [dict get $setup gain_lo] ? "_low" : ""}]
    lassign [rfss::band_of $key] centre low high band_pin
    set dut "[powerup::held $setup 0]\n[powerup::probes]"
    set deck [dict merge $setup [dict create dut $dut]]
    set m1  "@n.xprobe_m1.nsg13_lv_nmos"
    set dac "@n.xprobe_dac_p.nsg13_lv_pmos"
    set sink "@n.xprobe_reference.nsg13_lv_nmos"
    set lines [list [rfss::frame $deck $centre $band_pin] [rfss::emf_source] \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "set supply = [dict get $setup dvdd]" \
        "foreach code [join $sweep]" \
        {*}[code_lines] \
        "  noise v(rf_out) vemf lin 1 $centre $centre" \
        "  let gain = 2*onoise_spectrum/inoise_spectrum" \
        "  let m1_ids = ${m1}\[ids\]" \
        "  let m1_gm = ${m1}\[gm\]" \
        "  let dac_a = abs(${dac}\[ids\])" \
        "  let dac_gm = abs(${dac}\[gm\])" \
        "  let sink_ids = ${sink}\[ids\]" \
        "  let sink_gm = ${sink}\[gm\]" \
        "  echo \"core \$code \$&gain \$&inoise_spectrum \$&m1_ids \$&m1_gm \$&dac_a \$&dac_gm \$&sink_ids \$&sink_gm\"" \
        "  destroy all" \
        "end" \
        ".endc" ".end"]
    set output [rfss::run [dict get $setup folder] core_$key$mode [join $lines \n]]
    set rows [rows $output core 9]
    complete $rows "core, $key$mode" $sweep
    lmap row $rows {
        lassign $row code magnitude noise ids gm dac dac_gm sink_ids sink_gm
        list $code [rf::db20 $magnitude] [rf::nf_db $noise 50.0] $ids $gm $dac $dac_gm $sink_ids $sink_gm
    }
}

# ---- replica at the strobe ------------------------------------------------------

# The loop is static at each strobe, so the replica's output and the target
# are read from operating points with calibration enabled, at every code and
# in both swap states. Returns rows of {swap code output target step
# input_ids input_gm dac_a tail_ids tail_gm}, the output, target and step as
# differences at the comparator (V), the input figures of one finger's probe
# copy, the DAC's current and the tail mirror diode's figures.
proc model_runs::replica_sweep {setup} {
    variable codes
    set dut "[powerup::held $setup 0 1]\n[powerup::probes]"
    set deck [dict merge $setup [dict create dut $dut]]
    set input "@n.xprobe_input_p.nsg13_lv_nmos"
    set tail  "@n.xprobe_tail_diode.nsg13_lv_nmos"
    set lines [list [rfss::frame $deck 2.44e9 0] "vport port 0 0" \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "set supply = [dict get $setup dvdd]" \
        "foreach swap 0 1" \
        "alter vswap_r dc = \$swap*\$supply" \
        "foreach code [join $codes]" \
        {*}[code_lines] \
        "  op" \
        "  let output = v(xdut.cmp_p) - v(xdut.cmp_n)" \
        "  let target = v(xdut.ref_p) - v(xdut.ref_n)" \
        "  let step = v(xdut.rin_p) - v(xdut.rin_n)" \
        "  let input_ids = ${input}\[ids\]" \
        "  let input_gm = ${input}\[gm\]" \
        "  let dac_a = abs(@n.xprobe_dac_p.nsg13_lv_pmos\[ids\])" \
        "  let tail_ids = ${tail}\[ids\]" \
        "  let tail_gm = ${tail}\[gm\]" \
        "  echo \"replica \$swap \$code \$&output \$&target \$&step \$&input_ids \$&input_gm \$&dac_a \$&tail_ids \$&tail_gm\"" \
        "  destroy all" \
        "end" \
        "end" \
        ".endc" ".end"]
    set output [rfss::run [dict get $setup folder] replica [join $lines \n]]
    set rows [rows $output replica 10]
    foreach swap {0 1} {
        complete [lmap row $rows {if {[lindex $row 0] != $swap} continue; lrange $row 1 end}] \
            "replica, swap $swap"
    }
    return $rows
}

# ---- compression ----------------------------------------------------------------

# One transient a code: a two-tone window at a small level for IIP3, then the
# lower tone alone, stepped up through the staircase for the 1 dB point
# against its gain in the two-tone window. The 12.5 ns two-tone window holds
# a whole number of periods of each tone and product, and each 5 ns step
# window twelve periods of the lower tone. Trapezoidal integration, since
# gear's damping read the small-signal gain 0.25 dB low at these steps; with
# it a reltol of 1e-3 moved the gain by 0.01 dB and saved a third of the
# time. Each tone sits 11 dB or more under the 1 dB point at tt, where the
# products stand well clear of the solver's tolerance. Returns rows of {code
# iip3_dbm p1db_dbm gain_db}, the last the lower tone's small-signal gain.
proc model_runs::compression {setup} {
    variable compression_codes
    variable tone_low_hz
    variable tone_high_hz
    variable two_tone_dbm
    variable staircase_dbm
    variable pair_settle
    variable pair_window
    variable step_settle
    variable step_window
    set folder [dict get $setup folder]
    set pair_end [expr {$pair_settle + $pair_window}]
    set step [expr {$step_settle + $step_window}]
    set two_tone [compression::emf $two_tone_dbm]

    # envelope of the lower tone, one level a step after the two tones
    set points [list 0 0 $pair_end 0]
    set time $pair_end
    foreach dbm $staircase_dbm {
        set level [compression::emf $dbm]
        lappend points [expr {$time + 0.2e-9}] $level [expr {$time + $step}] $level
        set time [expr {$time + $step}]
    }
    set stop $time

    set rows {}
    foreach code $compression_codes {
        set name compression_code$code
        set data [file join $folder $name.dat]
        set deck [dict merge $setup [dict create dut [powerup::held $setup $code]]]
        set text [join [list \
            [rfss::frame $deck 2.44e9 0] \
            "vpair     pair     0 pwl(0 $two_tone $pair_end $two_tone [expr {$pair_end + 0.2e-9}] 0)" \
            "venvelope envelope 0 pwl([join $points])" \
            "bemf      emf      0 v = v(pair) * (sin(2*pi*$tone_low_hz*time) + sin(2*pi*$tone_high_hz*time))\
                                    + v(envelope) * sin(2*pi*$tone_low_hz*time)" \
            "rsource   emf      port 50" \
            ".control" \
            "set num_threads=1" \
            "option method=trap reltol=1e-3" \
            "save v(rf_out)" \
            "tran 20p $stop 0 20p" \
            "set wr_singlescale" \
            "wrdata $data v(rf_out)" \
            ".endc" ".end"] \n]
        rfss::run $folder $name $text
        set samples [transient::read_table $data 2]

        set iip3 [compression::iip3_dbm $samples $tone_low_hz $tone_high_hz $pair_settle $pair_end $two_tone_dbm]
        set small [tone::amplitude $samples $tone_low_hz $pair_settle $pair_end]
        set levels [list $two_tone_dbm]
        set gains [list [rf::db20 [expr {2.0 * $small / $two_tone}]]]
        set start $pair_end
        foreach dbm $staircase_dbm {
            set amplitude [tone::amplitude $samples $tone_low_hz [expr {$start + $step_settle}] [expr {$start + $step}]]
            lappend levels $dbm
            lappend gains [rf::db20 [expr {2.0 * $amplitude / [compression::emf $dbm]}]]
            set start [expr {$start + $step}]
        }
        lappend rows [list $code $iip3 [compression::p1db_dbm $levels $gains] [lindex $gains 0]]
    }
    return $rows
}

# ---- comparator at the loop's node voltages -------------------------------------

# The drawn comparator's own offset differs between the two search states,
# and the mean of two searches split by it can round a code away from the
# replica's crossing. Its trip in each state is read on the extracted
# comparator alone, with its inputs at the held circuit's node voltages and
# impedances at the balance code, while the replica's difference ramps
# through the target.
namespace eval model_runs {
    variable trip_nodes  {cmp_p cmp_n ref_p ref_n}
    variable trip_settle 400e-9
    variable trip_period 100e-9
    variable trip_strobes 32
    variable trip_swing  8e-3
}

# Code of rows {code residual} whose residual lies nearest balance.
proc model_runs::nearest {rows} {
    if {![llength $rows]} {
        error "model_runs: no codes to find balance among"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {abs([lindex $row 1]) < abs([lindex $best 1])} {
            set best $row
        }
    }
    expr {int(round([lindex $best 0]))}
}

# Code of the forward replica rows whose output lies nearest the target.
proc model_runs::balance_code {replica} {
    set rows {}
    foreach row $replica {
        lassign $row swap code output target
        if {$swap == 0} {
            lappend rows [list $code [expr {$output - $target}]]
        }
    }
    if {![llength $rows]} {
        error "model_runs: the replica sweep has no forward rows"
    }
    nearest $rows
}

# The comparator's inputs at one code and swap state, from an operating
# point of the held circuit with calibration enabled, and the impedance of
# each input node at 1 kHz, which sets how far the latch's kick moves it. Returns a dict of icmp (the comparator's bias
# current) and of each node's {volts ohms}.
proc model_runs::comparator_inputs {setup code swap} {
    variable trip_nodes
    set dut [powerup::held $setup $code 1]
    set pattern {vswap_r    swap_r 0 0}
    set at [string first $pattern $dut]
    if {$at < 0} {
        error "model_runs: the held circuit has no line '$pattern'"
    }
    set dut [string replace $dut $at [expr {$at + [string length $pattern] - 1}] \
        "vswap_r    swap_r 0 [expr {$swap * [dict get $setup dvdd]}]"]
    foreach node $trip_nodes {
        append dut "\niprobe_$node 0 xdut.$node dc 0 ac 0"
    }
    append dut "\n[powerup::probes]"
    set deck [dict merge $setup [dict create dut $dut]]
    set lines [list [rfss::frame $deck 2.44e9 0] "vport port 0 0" \
        ".control" \
        "set num_threads=1" \
        "option method=gear" \
        "op" \
        "let icmp = @n.xprobe_sink_comparator.nsg13_lv_nmos\[ids\]" \
        "echo \"bias \$&icmp\""]
    set index 0
    foreach node $trip_nodes {
        lappend lines "echo \"node $index \$&v(xdut.$node)\""
        incr index
    }
    set index 0
    foreach node $trip_nodes {
        lappend lines "alter iprobe_$node ac = 1" \
                      "ac lin 1 1e3 1e3" \
                      "let impedance = abs(v(xdut.$node))" \
                      "echo \"impedance $index \$&impedance\"" \
                      "alter iprobe_$node ac = 0" \
                      "destroy all"
        incr index
    }
    lappend lines ".endc" ".end"
    set output [rfss::run [dict get $setup folder] comparator_inputs_swap$swap [join $lines \n]]

    set bias [rows $output bias 1]
    set volts [rows $output node 2]
    set ohms [rows $output impedance 2]
    set count [llength $trip_nodes]
    if {[llength $bias] != 1 || [llength $volts] != $count || [llength $ohms] != $count} {
        error "model_runs: the comparator's inputs in swap state $swap came back incomplete"
    }
    set values [dict create icmp [lindex $bias 0 0]]
    foreach node $trip_nodes volt $volts ohm $ohms {
        dict set values $node [list [lindex $volt 1] [lindex $ohm 1]]
    }
    return $values
}

# Trip of the extracted comparator in one swap state, in mV of the replica's
# residual in the replica's frame, as the middle of its strobes' bracket.
# The replica's outputs ramp apart through the target by trip_swing either
# way about their balance, one step a strobe.
proc model_runs::comparator_trip {setup inputs swap} {
    variable trip_settle
    variable trip_period
    variable trip_strobes
    variable trip_swing
    set vdd  [dict get $setup vdd]
    set sign [expr {$swap ? -1 : 1}]
    set last [expr {$trip_settle + ($trip_strobes - 1) * $trip_period}]
    set stop [expr {$last + 0.5 * $trip_period}]
    foreach node {cmp_p cmp_n ref_p ref_n} {
        lassign [dict get $inputs $node] volts($node) ohms($node)
    }
    set balance [expr {$volts(cmp_p) - $volts(cmp_n) - $volts(ref_p) + $volts(ref_n)}]

    # in the replica's frame the ramp runs up; the comparator sees it with
    # the state's sign
    set low  [expr {$sign * (-$trip_swing - $sign * $balance) / 2.0}]
    set high [expr {$sign * ($trip_swing - $sign * $balance) / 2.0}]
    set name comparator_trip_swap$swap
    set data [file join [dict get $setup folder] $name.dat]
    set lines [list \
        "* Extracted comparator at the loop's node voltages, swap state $swap" \
        ".include [dict get $setup header]" \
        ".include [dict get $setup netlist]" \
        "xdut out_p ref_p out_n ref_n clk cal_en icmp cmp vdd 0 comparator" \
        "vsupply vdd_source 0 dc $vdd" \
        "rsupply vdd_source vdd 0.2" \
        "vout_p out_p_source 0 pwl(0 [expr {$volts(cmp_p) + $low}] $trip_settle [expr {$volts(cmp_p) + $low}] $last [expr {$volts(cmp_p) + $high}])" \
        "vout_n out_n_source 0 pwl(0 [expr {$volts(cmp_n) - $low}] $trip_settle [expr {$volts(cmp_n) - $low}] $last [expr {$volts(cmp_n) - $high}])" \
        "vref_p ref_p_source 0 dc $volts(ref_p)" \
        "vref_n ref_n_source 0 dc $volts(ref_n)" \
        "rout_p out_p_source out_p $ohms(cmp_p)" \
        "rout_n out_n_source out_n $ohms(cmp_n)" \
        "rref_p ref_p_source ref_p $ohms(ref_p)" \
        "rref_n ref_n_source ref_n $ohms(ref_n)" \
        "vclock clock_source 0 pulse(0 [dict get $setup dvdd] $trip_settle 1n 1n [expr {$trip_period / 2 - 1e-9}] $trip_period)" \
        "rclock clock_source clk 50" \
        "venable enable_source 0 dc [dict get $setup dvdd]" \
        "renable enable_source cal_en 50" \
        "iicmp icmp 0 dc [dict get $inputs icmp]" \
        "cload cmp 0 5f" \
        ".control" \
        "set num_threads=1" \
        "option method=gear reltol=1e-4" \
        "save v(clk) v(cmp) v(out_p) v(out_n) v(ref_p) v(ref_n)" \
        "tran 1n $stop 0 5n" \
        "let residual = v(out_p) - v(out_n) - v(ref_p) + v(ref_n)" \
        "set wr_singlescale" \
        "wrdata $data v(clk) residual v(cmp)" \
        ".endc" ".end"]
    rfss::run [dict get $setup folder] $name [join $lines \n]

    set rows [transient::read_table $data 4]
    set clock    [lmap row $rows {list [lindex $row 0] [lindex $row 1]}]
    set residual [lmap row $rows {list [lindex $row 0] [lindex $row 2]}]
    set decision [lmap row $rows {list [lindex $row 0] [lindex $row 3]}]
    set times [transient::crossings $clock 1 [expr {[dict get $setup dvdd] / 2}] rise]
    if {[llength $times] != $trip_strobes} {
        error "model_runs: [llength $times] strobes of the comparator in swap state $swap, not $trip_strobes"
    }
    lassign [transient::trip_bracket [powerup::strobe_pairs $times $residual $decision $sign $vdd $trip_period]] \
        lower upper
    if {$lower eq "" || $upper eq ""} {
        error "model_runs: the comparator did not flip across the ramp in swap state $swap"
    }
    expr {($lower + $upper) / 2.0}
}

# Trips of the extracted comparator in both search states at the balance
# code, {swap0 swap1} in mV. The second state exchanges the taps and
# reverses the step, so the nominal circuit gives it the first state's
# inputs with p and n exchanged.
proc model_runs::comparator_trips {setup replica} {
    set forward [comparator_inputs $setup [balance_code $replica] 0]
    set reverse [dict create icmp [dict get $forward icmp]]
    foreach {node mirror} {cmp_p cmp_n cmp_n cmp_p ref_p ref_n ref_n ref_p} {
        dict set reverse $node [dict get $forward $mirror]
    }
    list [comparator_trip $setup $forward 0] [comparator_trip $setup $reverse 1]
}
