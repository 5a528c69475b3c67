# ----------------------------------------------------------------------------
# model.tcl           Model bench: block runs, parameters, model runs
# ----------------------------------------------------------------------------

package require Tcl 8.6
set model_root [file normalize [file join [file dirname [info script]] ..]]
source [file join $model_root benches model_runs.tcl]
source [file join $model_root model params.tcl]

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

set setup  [powerup::corner]
set folder [dict get $setup folder]
set corner [expr {[info exists ::env(SIGNOFF_CORNER)] ? $::env(SIGNOFF_CORNER) : "unnamed"}]
set kit    [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2]

# ---- block runs ---------------------------------------------------------------

set core [dict create]
foreach key {1g9 2g4} {
    dict set core $key [model_runs::core_sweep $setup $key]
}
set low [dict create]
foreach key {1g9 2g4} {
    dict set low $key [model_runs::core_sweep [dict merge $setup {gain_lo 1}] $key $model_runs::mode_codes]
}
set replica     [model_runs::replica_sweep $setup]
set trips       [model_runs::comparator_trips $setup $replica]
set compression [model_runs::compression $setup]

# ---- parameters -------------------------------------------------------------------

set values [dict merge [params::derive $core $replica $compression] [params::mode $core $low] \
    [params::comparator $trips] \
    [params::kit_mismatch $kit]]
params::write [file join $folder ormeta_model_params.svh] $values $corner

# ---- model runs ---------------------------------------------------------------------

# The model runs in the work folder, where it writes its sweep and its seeds.
set compiled [file join $folder model.vvp]
exec iverilog -g2012 -I $folder -o $compiled \
    [file join $model_root model ormeta_model.sv] \
    [file join $model_root model ormeta_model_run.sv] 2>@1
set output [exec bash -c {cd "$1" && vvp -n model.vvp} bash $folder 2>@1]
if {![regexp -line {\$finish called} $output]} {
    error "model: the model run did not reach its end:\n$output"
}
set model_figures {model_code model_code_zero_offset model_calgain_1g9_db model_calgain_2g4_db
                   cal_spread_db uncal_spread_db end_codes code_sigma code_mean}
set printed [dict create]
foreach name [list seeds {*}$model_figures] {
    if {![regexp -line "^$name = (\\S+)$" $output -> value] || ![rf::finite $value]} {
        error "model: the model run printed no $name"
    }
    dict set printed $name $value
}
if {[dict get $printed seeds] != 200} {
    error "model: the mismatch run covered [dict get $printed seeds] seeds, not 200"
}

# ---- model against transistors ---------------------------------------------------

set sweep [transient::read_table [file join $folder model_sweep_model.txt] 10]
if {[llength $sweep] != 32} {
    error "model: the model's sweep holds [llength $sweep] codes, not 32"
}
set handle [open [file join $folder model_sweep.csv] w]
puts $handle "code,model_gain_1g9_db,spice_gain_1g9_db,model_gain_2g4_db,spice_gain_2g4_db,model_nf_1g9_db,spice_nf_1g9_db,model_nf_2g4_db,spice_nf_2g4_db"
set gain_error 0.0
set nf_error 0.0
foreach row $sweep spice_1g9 [dict get $core 1g9] spice_2g4 [dict get $core 2g4] {
    lassign $row code gain_1g9 gain_2g4 nf_1g9 nf_2g4
    if {$code != [lindex $spice_1g9 0] || $code != [lindex $spice_2g4 0]} {
        error "model: the model's code $code meets transistor codes [lindex $spice_1g9 0] and [lindex $spice_2g4 0]"
    }
    puts $handle [join [list $code $gain_1g9 [lindex $spice_1g9 1] $gain_2g4 [lindex $spice_2g4 1] \
                             $nf_1g9 [lindex $spice_1g9 2] $nf_2g4 [lindex $spice_2g4 2]] ,]
    foreach model [list $gain_1g9 $gain_2g4] spice [list [lindex $spice_1g9 1] [lindex $spice_2g4 1]] {
        set gain_error [expr {max($gain_error, abs($model - $spice))}]
    }
    foreach model [list $nf_1g9 $nf_2g4] spice [list [lindex $spice_1g9 2] [lindex $spice_2g4 2]] {
        set nf_error [expr {max($nf_error, abs($model - $spice))}]
    }
}
close $handle

# Low-gain gain of the model at the codes of the low-gain runs
set mode_error 0.0
foreach key {1g9 2g4} column {8 9} {
    foreach row [dict get $low $key] {
        set code [expr {int([lindex $row 0])}]
        set model [lindex $sweep $code $column]
        set mode_error [expr {max($mode_error, abs($model - [lindex $row 1]))}]
        report low_gain_${key}_code${code}_db [lindex $row 1]
    }
}

# Compression of the model at the codes the transient ran.
set iip3_error 0.0
set p1db_error 0.0
foreach row $compression {
    lassign $row code iip3 p1db
    set model_row [lindex $sweep $code]
    set iip3_error [expr {max($iip3_error, abs([lindex $model_row 5] - $iip3))}]
    set p1db_error [expr {max($p1db_error, abs([lindex $model_row 6] - $p1db))}]
    report iip3_code${code}_dbm $iip3
    report p1db_code${code}_dbm $p1db
}

# Replica's gain over the code sweep, model and transistors.
lassign [params::swap_states $replica] forward reverse
set replica_error 0.0
foreach row $sweep {
    set spice [params::replica_gain $forward $reverse [lindex $row 0]]
    set replica_error [expr {max($replica_error, abs([lindex $row 7] / $spice - 1.0))}]
}

# ---- model against the calibration transient ------------------------------------

# The whole circuit calibrates once on transistors. The model's code at zero
# comparator offset, and its calibrated gain with the extracted comparator's
# trips, are held against the code it settled at and the transistors' gain
# there.
set calibration [powerup::calibration $setup [powerup::transient $setup calibration 0]]
set settled [dict get $calibration cal_code]
report settled_code $settled
report code_error [expr {[dict get $printed model_code_zero_offset] - $settled}]
foreach key {1g9 2g4} {
    set spice [lindex [dict get $core $key] $settled 1]
    report calgain_error_${key}_db [expr {[dict get $printed model_calgain_${key}_db] - $spice}]
}

# ---- figures ------------------------------------------------------------------------

report gain_error_db     $gain_error
report mode_gain_error_db $mode_error
report mode_step_1g9_db  [dict get $values MODE_STEP_1G9_DB]
report mode_step_2g4_db  [dict get $values MODE_STEP_2G4_DB]
report nf_error_db       $nf_error
report iip3_error_db     $iip3_error
report p1db_error_db     $p1db_error
report replica_error_pct [expr {100.0 * $replica_error}]
report comparator_trip_swap0_mv [lindex $trips 0]
report comparator_trip_swap1_mv [lindex $trips 1]
foreach name $model_figures {
    report $name [dict get $printed $name]
}
report cpu_s $rfss::cpu_seconds
