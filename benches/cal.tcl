# ----------------------------------------------------------------------------
# cal.tcl             Calibration transient and gain at the band centres
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] powerup.tcl]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ---- gain at one band centre -------------------------------------------------

# Gain at one band centre with the register outputs held at code, in a deck
# of its own name. The sweep is three points 1 MHz apart and the middle one
# is read.
proc centre_gain_db {setup code key} {
    lassign [rfss::band_of $key] centre low high band_pin
    set name ac_centre_${key}_code$code
    set deck [dict merge $setup [dict create dut [powerup::held $setup $code]]]
    set sweep "lin 3 [expr {$centre - 1e6}] [expr {$centre + 1e6}]"
    set rows [lindex [rfss::ac_gains $deck $centre $band_pin $sweep $name] 0]
    if {[llength $rows] != 3} {
        error "cal: $name gave [llength $rows] points, not 3"
    }
    lindex $rows 1 1
}

# ---- options -----------------------------------------------------------------

set iref [powerup::iref_option $argv cal]

# ---- calibration -------------------------------------------------------------

set setup [powerup::corner $iref]
set files [powerup::transient $setup calibration 0]
set calibration [powerup::calibration $setup $files]
set code [dict get $calibration cal_code]

# A railed search leaves a bound of the trip's bracket open, and unprinted.
report first_search_code  [lindex [dict get $calibration search_codes] 0]
report second_search_code [lindex [dict get $calibration search_codes] 1]
foreach name {cal_code cal_cycles residual_mv common_mv common_worst_mv trip_lower_mv trip_upper_mv
              trip_residual_mv open_searches} {
    if {[dict exists $calibration $name]} {
        report $name [dict get $calibration $name]
    }
}

# ---- gain at the settled code and at mid-scale ----------------------------------

foreach key {1g9 2g4} {
    report calgain_${key}_db [centre_gain_db $setup $code $key]
    report code16_gain_${key}_db [centre_gain_db $setup 16 $key]
}
report cpu_s $rfss::cpu_seconds
