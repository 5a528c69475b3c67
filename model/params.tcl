# ----------------------------------------------------------------------------
# params.tcl          Parameter writer of the real-number model
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] fit.tcl]

namespace eval params {
    # M1 has 80 fingers, each replica side 24, so the probes are one finger.
    variable mid_code 16
}

# ---- kit mismatch ---------------------------------------------------------------

# sg13_lv_nmos and sg13_lv_pmos per-instance mismatch and the rppd segment
# mismatch, read from the kit's model files. Returns a dict in the model's
# units: V um, um and um for the MOS, % um and um^1.5 for rppd.
proc params::kit_mismatch {kit} {
    set models [file join $kit libs.tech ngspice models]
    set mos [read_file [file join $models sg13g2_moslv_mismatch.lib]]
    set res [read_file [file join $models resistors_mod_mismatch.lib]]
    set values [dict create]
    foreach {key name} {
        NMOS_VT_MM sg13g2_lv_nmos_delvto_mm
        NMOS_MU_MM sg13g2_lv_nmos_factuo_mm
        NMOS_DW_MM sg13g2_lv_nmos_dw_mm
        NMOS_DL_MM sg13g2_lv_nmos_dl_mm
        PMOS_VT_MM sg13g2_lv_pmos_delvto_mm
        PMOS_MU_MM sg13g2_lv_pmos_factuo_mm
        PMOS_DW_MM sg13g2_lv_pmos_dw_mm
        PMOS_DL_MM sg13g2_lv_pmos_dl_mm
    } {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $mos -> value]} {
            error "params: $name is not in the kit's MOS mismatch file"
        }
        dict set values $key $value
    }

    # delvto and factuo are per square micron; dw and dl are absolute (m).
    foreach key {NMOS_DW_MM NMOS_DL_MM PMOS_DW_MM PMOS_DL_MM} {
        dict set values $key [expr {1e6 * [dict get $values $key]}]
    }

    if {![regexp {\.model\s+res_rppd\s+r3_cmc(.*?)\.ends} $res -> card]} {
        error "params: the rppd model card is not in the kit's resistor file"
    }
    foreach {key name} {RPPD_RSH_MM smm_rsh RPPD_W_MM smm_w RPPD_L_MM smm_l} {
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $card -> value]} {
            error "params: $name is not in the rppd model card"
        }
        dict set values $key $value
    }
    return $values
}

proc params::read_file {path} {
    if {![file readable $path]} {
        error "params: $path cannot be read"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# ---- fits from the block runs ---------------------------------------------------

# core: dict of band key -> rows {code gain_db nf_db m1_ids m1_gm dac_a
# dac_gm sink_ids sink_gm}; replica: rows {swap code output target step input_ids input_gm
# dac_a tail_ids tail_gm};
# compression: rows {code iip3_dbm p1db_dbm gain_db}. Returns a dict of
# parameters.
proc params::derive {core replica compression} {
    variable mid_code
    set values [dict create]

    # ---- DAC and core device law, from the Bluetooth deck
    set rows [dict get $core 2g4]
    set codes    [lmap row $rows {lindex $row 0}]
    set dac      [lmap row $rows {lindex $row 5}]
    set m1_ids   [lmap row $rows {lindex $row 3}]
    set m1_gm    [lmap row $rows {lindex $row 4}]
    dict set values RETURN_GM_ID [mean [lmap row $rows {expr {[lindex $row 6] / [lindex $row 5]}}]]
    dict set values SINK_GM_ID [mean [lmap row $rows {expr {[lindex $row 8] / [lindex $row 7]}}]]
    lassign [fit::polynomial $codes $dac 1] zero step
    dict set values DAC_ZERO_A $zero
    dict set values DAC_STEP_A $step
    set currents [lmap code $codes {expr {$zero + $step * $code}}]
    dict set values CORE_FINGER_RATIO [fit::ratio $currents $m1_ids]
    lassign [fit::ekv $m1_ids $m1_gm] n_ut i_spec
    dict set values CORE_N_UT $n_ut
    dict set values CORE_I_SPEC $i_spec
    set inverse [inverse_gms $currents [dict get $values CORE_FINGER_RATIO] $n_ut $i_spec]

    # ---- gain and noise against the law's gm
    foreach key {1g9 2g4} {
        set rows [dict get $core $key]
        set gains [lmap row $rows {expr {10 ** (-[lindex $row 1] / 20.0)}}]
        lassign [fit::polynomial $inverse $gains 1] a0 a1
        dict set values GAIN_[string toupper $key]_A0 $a0
        dict set values GAIN_[string toupper $key]_A1 $a1
        set excess [lmap row $rows {expr {10 ** ([lindex $row 2] / 10.0) - 1.0}}]
        lassign [fit::polynomial $inverse $excess 2] f0 f1 f2
        dict set values NF_[string toupper $key]_F0 $f0
        dict set values NF_[string toupper $key]_F1 $f1
        dict set values NF_[string toupper $key]_F2 $f2
    }

    # ---- compression: output figures through the three codes, against the
    # logarithm of the drive
    set drives {}
    set oip3 {}
    set op1db {}
    set gains_2g4 [dict create]
    foreach row [dict get $core 2g4] {
        dict set gains_2g4 [lindex $row 0] [lindex $row 1]
    }
    foreach row $compression {
        lassign $row code iip3 p1db small_gain
        lappend drives [expr {log(($zero + $step * $code) / ($zero + $step * $mid_code))}]
        lappend oip3 [expr {$iip3 + [dict get $gains_2g4 $code]}]
        lappend op1db [expr {$p1db + $small_gain - 1.0}]
    }
    lassign [fit::polynomial $drives $oip3 2] o0 o1 o2
    lassign [fit::polynomial $drives $op1db 2] q0 q1 q2
    dict set values OIP3_DBM $o0
    dict set values OIP3_SLOPE_DB $o1
    dict set values OIP3_CURVE_DB $o2
    dict set values OP1DB_DBM $q0
    dict set values OP1DB_SLOPE_DB $q1
    dict set values OP1DB_CURVE_DB $q2

    # ---- replica: gain from the two swap states, offsets from their sum
    lassign [swap_states $replica] forward reverse
    set gains {}
    set steps {}
    set targets {}
    set offsets {}
    set target_offsets {}
    set replica_ids {}
    set replica_gm {}
    set tail_ratios {}
    foreach code $codes {
        set gain [replica_gain $forward $reverse $code]
        lassign [dict get $forward $code] out1 target1 step1 ids gm dac_a tail_ids tail_gm
        lassign [dict get $reverse $code] out2 target2 step2
        lappend gains $gain
        lappend steps [expr {0.5 * ($step1 - $step2)}]
        lappend targets [expr {0.5 * ($target1 - $target2)}]
        lappend target_offsets [expr {0.5 * ($target1 + $target2)}]
        lappend offsets [expr {0.5 * ($out1 + $out2) / $gain - 0.5 * ($step1 + $step2)}]
        lappend replica_ids $ids
        lappend replica_gm $gm
        lappend tail_ratios [expr {$tail_gm / $tail_ids}]
    }
    dict set values TAIL_GM_ID [mean $tail_ratios]
    dict set values STEP_V [mean $steps]
    dict set values TARGET_V [mean $targets]
    dict set values TARGET_OFFSET_V [mean $target_offsets]
    dict set values REPLICA_OFFSET_V [mean $offsets]
    dict set values REPLICA_FINGER_RATIO [fit::ratio $currents $replica_ids]
    lassign [fit::ekv $replica_ids $replica_gm] n_ut i_spec
    dict set values REPLICA_N_UT $n_ut
    dict set values REPLICA_I_SPEC $i_spec
    set inverse [inverse_gms $currents [dict get $values REPLICA_FINGER_RATIO] $n_ut $i_spec]
    set reciprocal [lmap gain $gains {expr {1.0 / $gain}}]
    lassign [fit::polynomial $inverse $reciprocal 2] r0 r1 r2
    dict set values REPLICA_R0 $r0
    dict set values REPLICA_R1 $r1
    dict set values REPLICA_R2 $r2
    return $values
}

# The low-gain mode's step in each band, high-gain gain less low-gain gain,
# as a line against the DAC current over its mid-code value, less one. The
# rows are those of the core sweeps, with the DAC's current in their sixth
# column. The steered copy drains through Rdump, which loads it more than
# R_L loads the fixed part, and the split of M1's RF current between them
# moves with the current, so the step falls by about 2 dB from code 0 to 31.
proc params::mode {core low} {
    variable mid_code
    set values [dict create]
    foreach key {1g9 2g4} {
        set high [dict create]
        foreach row [dict get $core $key] {
            dict set high [expr {int([lindex $row 0])}] $row
        }
        if {![dict exists $high $mid_code]} {
            error "params: no high-gain run at the mid code $mid_code"
        }
        set reference [lindex [dict get $high $mid_code] 5]
        set drives {}
        set steps {}
        foreach row [dict get $low $key] {
            set code [expr {int([lindex $row 0])}]
            if {![dict exists $high $code]} {
                error "params: no high-gain run at code $code"
            }
            set high_row [dict get $high $code]
            lappend drives [expr {[lindex $high_row 5] / $reference - 1.0}]
            lappend steps [expr {[lindex $high_row 1] - [lindex $row 1]}]
        }
        if {[llength $steps] < 2} {
            error "params: [llength $steps] low-gain runs in the $key band, two at least are needed"
        }
        lassign [fit::polynomial $drives $steps 1] step slope
        dict set values MODE_STEP_[string toupper $key]_DB $step
        dict set values MODE_SLOPE_[string toupper $key]_DB $slope
    }
    return $values
}

# The comparator's trips in the two search states, in mV of the replica's
# residual, as the offset that reverses with the search (it cancels in the
# mean of the codes) and the trip that both searches share (it does not).
proc params::comparator {trips} {
    if {[llength $trips] != 2} {
        error "params: comparator trips '$trips' are not one a search state"
    }
    foreach trip $trips {
        if {![string is double -strict $trip] || [regexp -nocase {nan|inf} $trip]} {
            error "params: comparator trip '$trip' is not a number"
        }
    }
    lassign $trips forward reverse
    dict create \
        COMPARATOR_OFFSET_V [expr {0.5e-3 * ($reverse - $forward)}] \
        COMPARATOR_TRIP_V   [expr {0.5e-3 * ($forward + $reverse)}]
}

# One over the law's finger gm at each DAC current, for a finger that carries
# ratio times the DAC current.
proc params::inverse_gms {currents ratio n_ut i_spec} {
    lmap i $currents {expr {1.0 / [fit::ekv_gm [expr {$ratio * $i}] $n_ut $i_spec]}}
}

# Replica rows split by swap state, each a dict of code -> {output target
# step ...}.
proc params::swap_states {replica} {
    set forward [dict create]
    set reverse [dict create]
    foreach row $replica {
        if {[lindex $row 0] == 0} {
            dict set forward [lindex $row 1] [lrange $row 2 end]
        } else {
            dict set reverse [lindex $row 1] [lrange $row 2 end]
        }
    }
    list $forward $reverse
}

# Replica gain at one code, from the change of its output over the change of
# its step between the two swap states.
proc params::replica_gain {forward reverse code} {
    if {![dict exists $forward $code] || ![dict exists $reverse $code]} {
        error "params: the replica sweep has no row at code $code in one swap state"
    }
    lassign [dict get $forward $code] out1 target1 step1
    lassign [dict get $reverse $code] out2 target2 step2
    if {$step1 <= 0 || $step2 >= 0} {
        error "params: the step does not reverse at code $code ($step1 V, $step2 V)"
    }
    expr {($out1 - $out2) / ($step1 - $step2)}
}

proc params::mean {values} {
    if {![llength $values]} {
        error "params: mean of nothing"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# ---- parameter file ---------------------------------------------------------------

# Writes the parameters as the model's include file.
proc params::write {path values corner} {
    set handle [open $path w]
    puts $handle "// [string repeat - 76]"
    puts $handle [format "// %-19s Model parameters at one corner" [file tail $path]]
    puts $handle "// [string repeat - 76]"
    puts $handle ""
    puts $handle "// Generated by model/params.tcl from the model bench's block runs"
    puts $handle "// at corner $corner. Do not edit; rerun the bench."
    puts $handle ""
    foreach key [lsort [dict keys $values]] {
        puts $handle [format "localparam real %-22s = %.12g;" $key [dict get $values $key]]
    }
    close $handle
}
