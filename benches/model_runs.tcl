# ----------------------------------------------------------------------------
# model_runs.tcl      Block runs that parameterise the real-number model
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] powerup.tcl]
source [file join [file dirname [file normalize [info script]]] .. meas compression.tcl]

namespace eval model_runs {
    variable codes {}
    for {set code 0} {$code < 32} {incr code} { lappend codes $code }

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
proc model_runs::complete {rows what} {
    variable codes
    if {[lmap row $rows {expr {int([lindex $row 0])}}] ne $codes} {
        error "model_runs: the $what sweep gave codes [lmap row $rows {lindex $row 0}], not 0 to 31"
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
proc model_runs::core_sweep {setup key} {
    variable codes
    lassign [rfss::band_of $key] centre low high band_pin
    set dut "[powerup::held $setup 0]\n[powerup::probes]"
    set deck [dict merge $setup [dict create dut $dut]]
    set m1  "@n.xprobe_m1.nsg13_lv_nmos"
    set dac "@n.xdut.xbias.xmdac_p.nsg13_lv_pmos"
    set sink "@n.xdut.xbias.xmreference.nsg13_lv_nmos"
    set lines [list [rfss::frame $deck $centre $band_pin] [rfss::emf_source] \
        ".control" \
        "set num_threads=1" \
        "option method=gear noopiter" \
        "set supply = [dict get $setup dvdd]" \
        "foreach code [join $codes]" \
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
    set output [rfss::run [dict get $setup folder] core_$key [join $lines \n]]
    set rows [rows $output core 9]
    complete $rows "core, $key"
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
    set tail  "@n.xdut.xbias.xmtail_diode.nsg13_lv_nmos"
    set lines [list [rfss::frame $deck 2.44e9 0] "vport port 0 0" \
        ".control" \
        "set num_threads=1" \
        "option method=gear noopiter" \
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
        "  let dac_a = abs(@n.xdut.xbias.xmdac_p.nsg13_lv_pmos\[ids\])" \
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
