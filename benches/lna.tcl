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

# gain_lo rises after the tone, and the code on the drivers must not move
set change [powerup::mode_change $setup $files $code]
report mode_code_change [dict get $change mode_code_change]
report mode_level       [dict get $change mode_level]
report mode_vcas_dip_mv [dict get $change mode_vcas_dip_mv]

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

# Headroom of the input and cascode devices after calibration, and M1's
# current, which flows in Ls alone.
proc core_point {deck name} {
    set probed [dict merge $deck [dict create dut "[dict get $deck dut]\n[powerup::probes]"]]
    set values [rfss::operating_point $probed [list {*}[powerup::core_margins] "i(l.xpackage.ls)"] $name]
    list [expr {1e3 * [tcl::mathfunc::min {*}[lrange $values 0 end-1]]}] [expr {abs([lindex $values end])}]
}
lassign [core_point $deck op] headroom m1_current
report headroom_mv $headroom
report m1_ma       [expr {1e3 * $m1_current}]

# ---- low-gain mode at the settled code -------------------------------------

set low [dict merge $setup [dict create gain_lo 1]]
lassign [small_signal $low $code {1g9 2g4} _lo] deck_lo figures_lo
foreach band {1g9 2g4} {
    set gain_lo [dict get $figures_lo $band gain_db]
    report s11_lo_${band}_db    [dict get $figures_lo $band s11_db]
    report gain_lo_${band}_db   $gain_lo
    report nf_lo_${band}_db     [dict get $figures_lo $band nf_db]
    report k_lo_${band}         [dict get $figures_lo $band k]
    report gain_step_${band}_db [expr {[dict get $figures $band gain_db] - $gain_lo}]
}
lassign [core_point $deck_lo op_lo] headroom_lo m1_current_lo
report headroom_lo_mv  $headroom_lo
report m1_lo_ma        [expr {1e3 * $m1_current_lo}]
report m1_mode_pct     [expr {100.0 * ($m1_current_lo / $m1_current - 1.0)}]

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
