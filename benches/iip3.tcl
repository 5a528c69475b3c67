# ----------------------------------------------------------------------------
# iip3.tcl            Two-tone intercept after calibration
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] powerup.tcl]

# ---- tones -----------------------------------------------------------------

# 20 MHz apart, so that the tones and both third-order products each hold a
# whole number of periods in the 100 ns window.
set low_hz     2.43e9
set high_hz    2.45e9
set tone_dbm   -30.0
set settle     30e-9
set window     100e-9

# ---- calibration -------------------------------------------------------------

set setup [powerup::corner]
set files [powerup::transient $setup calibration 0]
set code [dict get [powerup::calibration $setup $files] cal_code]
puts "cal_code = $code"

# ---- two-tone transient at the settled code --------------------------------

# Available power P of a 50 ohm source with EMF amplitude E is E^2/(8*50).
set emf [expr {sqrt(8.0 * 50.0 * 1e-3 * 10 ** ($tone_dbm / 10.0))}]
set folder [dict get $setup folder]
set start $settle
set stop  [expr {$settle + $window}]

# Third-order product of one waveform against its fundamentals (dBc), both
# averaged over the two tones.
proc im3_dbc {samples} {
    global low_hz high_hz start stop
    set fundamental [expr {0.5 * ([tone::amplitude $samples $low_hz $start $stop]
                                + [tone::amplitude $samples $high_hz $start $stop])}]
    set product [expr {0.5 * ([tone::amplitude $samples [expr {2 * $low_hz - $high_hz}] $start $stop]
                            + [tone::amplitude $samples [expr {2 * $high_hz - $low_hz}] $start $stop])}]
    expr {20.0 * log10($product / $fundamental)}
}

# Runs the two tones in one gain mode. IIP3 is read at rf_out; the same
# product at M1's gate and in M1's current (the current in Ls) shows where
# it arises. Returns {iip3 im3_out im3_gate im3_current}.
#
# Trapezoidal integration at 10 ps steps read IIP3 within 0.03 dB of gear at
# 5 ps, in half the Newton iterations (iip3 bench, tt), and has none of
# gear's damping on the tones.
proc two_tone {setup code mode name} {
    global emf low_hz high_hz stop tone_dbm
    set folder [dict get $setup folder]
    set output [file join $folder $name.dat]
    set held [dict merge $setup [dict create gain_lo $mode]]
    set deck [dict merge $held [dict create dut [powerup::held $held $code]]]
    set text [join [list \
        [rfss::frame $deck 2.44e9 0] \
        "vlow  emf  mid 0 sin(0 $emf $low_hz)" \
        "vhigh mid  0   0 sin(0 $emf $high_hz)" \
        "rsource emf port 50" \
        ".control" \
        "set num_threads=1" \
        "option method=trap reltol=1e-4" \
        "save v(rf_out) v(xdut.g) l.xpackage.ls#branch" \
        "tran 10p $stop 0 10p" \
        "wrdata $output v(rf_out) v(xdut.g) l.xpackage.ls#branch" \
        ".endc" ".end"] \n]
    rfss::run $folder $name $text

    # wrdata gives each vector its own time column
    set rows [transient::read_table $output 6]
    set figures {}
    foreach column {1 3 5} {
        lappend figures [im3_dbc [lmap row $rows {list [lindex $row 0] [lindex $row $column]}]]
    }
    set iip3 [expr {$tone_dbm - [lindex $figures 0] / 2.0}]
    return [list $iip3 {*}$figures]
}

foreach mode {0 1} name {two_tone two_tone_lo} suffix {"" _lo} {
    lassign [two_tone $setup $code $mode $name] intercept out gate current
    dict set intercepts $mode $intercept
    puts [format "im3%s_dbc = %.6g" $suffix $out]
    puts [format "im3_gate%s_dbc = %.6g" $suffix $gate]
    puts [format "im3_m1%s_dbc = %.6g" $suffix $current]
    puts [format "iip3%s_dbm = %.6g" $suffix $intercept]
}
puts [format "iip3_mode_step_db = %.6g" [expr {[dict get $intercepts 1] - [dict get $intercepts 0]}]]
puts [format "cpu_s = %.6g" $rfss::cpu_seconds]
