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
set output [file join $folder two_tone.dat]
set start $settle
set stop  [expr {$settle + $window}]

# Trapezoidal integration at 10 ps steps read IIP3 within 0.03 dB of gear at
# 5 ps, in half the Newton iterations (iip3 bench, tt), and has none of
# gear's damping on the tones.
set deck [dict merge $setup [dict create dut [powerup::held $setup $code]]]
set text [join [list \
    [rfss::frame $deck 2.44e9 0] \
    "vlow  emf  mid 0 sin(0 $emf $low_hz)" \
    "vhigh mid  0   0 sin(0 $emf $high_hz)" \
    "rsource emf port 50" \
    ".control" \
    "set num_threads=1" \
    "option method=trap reltol=1e-4" \
    "save v(rf_out)" \
    "tran 10p $stop 0 10p" \
    "set wr_singlescale" \
    "wrdata $output v(rf_out)" \
    ".endc" ".end"] \n]
rfss::run $folder two_tone $text

set samples [transient::read_table $output 2]
set fundamental [expr {0.5 * ([tone::amplitude $samples $low_hz $start $stop]
                            + [tone::amplitude $samples $high_hz $start $stop])}]
set product [expr {0.5 * ([tone::amplitude $samples [expr {2 * $low_hz - $high_hz}] $start $stop]
                        + [tone::amplitude $samples [expr {2 * $high_hz - $low_hz}] $start $stop])}]
set iip3 [expr {$tone_dbm + 10.0 * log10($fundamental / $product)}]

puts [format "im3_dbc = %.6g" [expr {20.0 * log10($product / $fundamental)}]]
puts [format "iip3_dbm = %.6g" $iip3]
puts [format "cpu_s = %.6g" $rfss::cpu_seconds]
