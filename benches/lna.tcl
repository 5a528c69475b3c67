# ----------------------------------------------------------------------------
# lna.tcl             Whole-circuit bench: calibration, tone and small signal
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] powerup.tcl]

# ---- options ---------------------------------------------------------------

set iref [powerup::iref_option $argv lna]

set setup [powerup::corner $iref]
proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ---- power-up, calibration and tone ----------------------------------------

set files [powerup::transient $setup powerup 1]
set calibration [powerup::calibration $setup $files]
set code [dict get $calibration cal_code]
set done_time [dict get $calibration done_time]

report cal_cycles      [dict get $calibration cal_cycles]
report cal_code        $code
report residual_mv     [dict get $calibration residual_mv]
report common_mv       [dict get $calibration common_mv]
foreach name {trip_lower_mv trip_upper_mv trip_residual_mv} {
    if {[dict exists $calibration $name]} {
        report $name [dict get $calibration $name]
    }
}
report power_mw        [powerup::power_mw $files $done_time]
report tone_gain_db    [powerup::tone_gain_db $files $done_time]

# ---- small signal at the settled code --------------------------------------

# The register state is static after done, so the small-signal decks hold
# the settled code with DC sources ahead of the kit buffers.
proc small_signal {setup code bands {tag ""}} {
    set deck [dict merge $setup [dict create dut [powerup::held $setup $code]]]
    set figures [dict create]
    foreach band $bands {
        dict set figures $band [rfss::band $deck $band $tag]
    }
    return [list $deck $figures]
}

lassign [small_signal $setup $code {1g9 2g4}] deck figures
foreach band {1g9 2g4} {
    report s11_${band}_db  [dict get $figures $band s11_db]
    report gain_${band}_db [dict get $figures $band gain_db]
    report nf_${band}_db   [dict get $figures $band nf_db]
    report k_${band}       [dict get $figures $band k]
}

# Stability from 50 MHz to 30 GHz in both band states.
foreach band {1g9 2g4} {
    set wide [rfss::wide $deck $band]
    report k_wide_$band        [dict get $wide k]
    report k_wide_${band}_ghz  [expr {1e-9 * [dict get $wide k_hz]}]
    report mu_wide_$band       [dict get $wide mu]
    report mu_wide_${band}_ghz [expr {1e-9 * [dict get $wide mu_hz]}]
}

# Curves for the datasheet, written into the work folder.
foreach band {1g9 2g4} {
    rfss::curves $deck $band
}

# Headroom of the input and cascode devices after calibration.
set probed [dict merge $deck [dict create dut "[dict get $deck dut]\n[powerup::probes]"]]
set margins [rfss::operating_point $probed [powerup::core_margins]]
report headroom_mv [expr {1e3 * [tcl::mathfunc::min {*}$margins]}]

# ---- replica at the last strobe --------------------------------------------

# The loop is static at each strobe, so the replica's margins there are those
# of an operating point with the last trial code and calibration enabled.
set strobe_code [expr {$code | 1}]
set trial [dict merge $setup [dict create dut "[powerup::held $setup $strobe_code 1]\n[powerup::probes]"]]
set replica_margins [rfss::operating_point $trial [powerup::replica_margins] op_strobe]
report replica_headroom_mv [expr {1e3 * [tcl::mathfunc::min {*}$replica_margins]}]

# ---- before calibration ----------------------------------------------------

# A fixed mirror is the same circuit held at mid-scale.
lassign [small_signal $setup 16 2g4 _code16] deck figures
report uncal_gain_2g4_db [dict get $figures 2g4 gain_db]

report cpu_s $rfss::cpu_seconds
