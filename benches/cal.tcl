# ----------------------------------------------------------------------------
# cal.tcl             Calibration transient alone, for planted faults
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] powerup.tcl]

set setup [powerup::corner]
set files [powerup::transient $setup calibration 0]
set calibration [powerup::calibration $setup $files]

foreach name {cal_code cal_cycles residual_mv} {
    puts [format "%s = %.6g" $name [dict get $calibration $name]]
}
puts [format "cpu_s = %.6g" $rfss::cpu_seconds]
