# ----------------------------------------------------------------------------
# model_params.test   Cases for the model's parameter writer
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. model params.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]

# ---- kit mismatch

test mismatch-kit {the kit's sg13_lv_nmos and rppd mismatch are read in the model's units} -body {
    set values [params::kit_mismatch [file join $pdk ihp-sg13g2]]
    list [dict get $values NMOS_VT_MM] [dict get $values NMOS_MU_MM] \
         [near [dict get $values NMOS_DW_MM] 0.004 1e-9] [near [dict get $values NMOS_DL_MM] 0.002 1e-9] \
         [dict get $values RPPD_RSH_MM] [dict get $values RPPD_W_MM]
} -result {0.0039 0.005 1 1 1.5 0.01}

test mismatch-missing {a kit folder that is not there fails} -body {
    params::kit_mismatch [file join $here cases no_such_kit]
} -returnCodes error -match glob -result {*cannot be read*}

test mismatch-garbled {a mismatch file without the mobility line fails} -body {
    params::kit_mismatch [file join $here cases nokit]
} -returnCodes error -match glob -result {*factuo_mm is not in*}

# ---- comparator trips

test comparator-terms {trips of -3 and +2 mV give a reversing offset of 2.5 mV and a shared trip of -0.5 mV} -body {
    set values [params::comparator {-3.0 2.0}]
    list [near [dict get $values COMPARATOR_OFFSET_V] 2.5e-3 1e-9] \
         [near [dict get $values COMPARATOR_TRIP_V] -0.5e-3 1e-9]
} -result {1 1}

test comparator-order {the states taken in the other order reverse the offset and keep the trip} -body {
    set values [params::comparator {2.0 -3.0}]
    list [near [dict get $values COMPARATOR_OFFSET_V] -2.5e-3 1e-9] \
         [near [dict get $values COMPARATOR_TRIP_V] -0.5e-3 1e-9]
} -result {1 1}

test comparator-one-state {a single trip fails} -body {
    params::comparator {-3.0}
} -returnCodes error -match glob -result {*not one a search state*}

test comparator-garbled {a trip that is not a number fails} -body {
    params::comparator {-3.0 nan}
} -returnCodes error -match glob -result {*is not a number*}

# ---- fits from synthetic block runs

# Core and replica rows from exact laws: DAC 27 uA + 2.5 uA a code, finger
# currents 0.2 and 0.15 of it, gain 1/(a0 + a1/gm), replica 1/(r0 + r1/gm),
# return diode gm/Id of 8 and tail diode gm/Id of 25.
proc synthetic {} {
    set core {}
    set replica {}
    for {set code 0} {$code < 32} {incr code} {
        set dac [expr {27e-6 + 2.5e-6 * $code}]
        set i1 [expr {0.2 * $dac}]
        set gm [fit::ekv_gm $i1 0.034 9e-6]
        set gain_db [expr {-20.0 * log10(0.05 + 2e-5 / $gm)}]
        set nf_db [expr {10.0 * log10(1.3 + 1e-5 / $gm)}]
        lappend core [list $code $gain_db $nf_db $i1 $gm $dac [expr {8.0 * $dac}] 50e-6 [expr {20.0 * 50e-6}]]
        set ir [expr {0.15 * $dac}]
        set gr [fit::ekv_gm $ir 0.036 8e-6]
        set a [expr {1.0 / (0.4 + 0.0015 / $gr + 2e-9 / ($gr * $gr))}]
        foreach swap {0 1} sense {1.0 -1.0} {
            set step [expr {0.1 * $sense}]
            set output [expr {$a * ($step + 0.002)}]
            set target [expr {0.0875 * $sense + 0.0005}]
            lappend replica [list $swap $code $output $target $step $ir $gr $dac [expr {6.0 * $dac}] [expr {150.0 * $dac}]]
        }
    }
    list [dict create 1g9 $core 2g4 $core] $replica
}

lassign [synthetic] core replica
set compression {{4 1.0 -12.0 14.0} {16 2.0 -11.0 15.0} {28 3.0 -10.0 16.0}}

test derive-laws {DAC, device law and replica parameters are recovered} -body {
    set values [params::derive $core $replica $compression]
    list [near [dict get $values DAC_ZERO_A] 27e-6 1e-9] [near [dict get $values DAC_STEP_A] 2.5e-6 1e-9] \
         [near [dict get $values CORE_FINGER_RATIO] 0.2 1e-9] [near [dict get $values CORE_I_SPEC] 9e-6 1e-3] \
         [near [dict get $values GAIN_2G4_A0] 0.05 1e-3] [near [dict get $values REPLICA_R0] 0.4 1e-3] \
         [near [dict get $values REPLICA_R2] 2e-9 1e-3] \
         [near [dict get $values STEP_V] 0.1 1e-9] [near [dict get $values TARGET_V] 0.0875 1e-9] \
         [near [dict get $values REPLICA_OFFSET_V] 0.002 1e-6] [near [dict get $values TARGET_OFFSET_V] 0.0005 1e-9] \
         [near [dict get $values RETURN_GM_ID] 8.0 1e-9] [near [dict get $values TAIL_GM_ID] 25.0 1e-9] \
         [near [dict get $values SINK_GM_ID] 20.0 1e-9]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test derive-swap-missing {a replica sweep without its second swap state fails} -body {
    params::derive $core [lmap row $replica {if {[lindex $row 0]} continue; set row}] $compression
} -returnCodes error -match glob -result {*no row at code 0 in one swap state*}

test derive-step-not-reversed {a step that does not reverse fails} -body {
    set flat [lmap row $replica {lset row 4 0.1; set row}]
    params::derive $core $flat $compression
} -returnCodes error -match glob -result {*does not reverse*}

test write-file {the parameter file holds one localparam a line and says it is generated} -body {
    set path [file join [tcltest::temporaryDirectory] ormeta_model_params.svh]
    params::write $path [dict create B_VALUE 2.0 A_VALUE 1e-6] tt
    set handle [open $path r]; set text [read $handle]; close $handle
    file delete $path
    list [regexp {Generated by model/params.tcl} $text] \
         [regexp -line {^localparam real A_VALUE\s+= 1e-06;$} $text] \
         [regexp -all -line {^localparam} $text]
} -result {1 1 2}

# ---- low-gain step

# Rows are {code gain_db nf m1_ids m1_gm dac_a}. DAC currents of 50, 100
# and 150 uA about 100 uA at the mid code 16 give drives of -0.5, 0 and
# +0.5; steps of 11, 10 and 9 dB give 10 dB and a slope of -2 dB.
proc row {code gain dac} { list $code $gain 2.0 0 0 $dac }

test mode-line {the step is a line in the DAC current over its mid-code value} -body {
    set core [dict create \
        1g9 [list [row 8 20.0 50e-6] [row 16 22.0 100e-6] [row 24 23.0 150e-6]] \
        2g4 [list [row 8 18.0 50e-6] [row 16 19.0 100e-6] [row 24 20.0 150e-6]]]
    set low [dict create \
        1g9 [list [row 8 9.0 0] [row 16 12.0 0] [row 24 14.0 0]] \
        2g4 [list [row 8 8.0 0] [row 16 8.0 0] [row 24 8.0 0]]]
    set values [params::mode $core $low]
    lmap name {MODE_STEP_1G9_DB MODE_SLOPE_1G9_DB MODE_STEP_2G4_DB MODE_SLOPE_2G4_DB} {
        format %.3f [dict get $values $name]
    }
} -result {10.000 -2.000 11.000 2.000}

test mode-missing-code {a low-gain code with no high-gain run fails} -body {
    set core [dict create 1g9 [list [row 16 20.0 1e-4]] 2g4 [list [row 16 18.0 1e-4]]]
    params::mode $core [dict create 1g9 [list [row 5 10.0 0] [row 16 10.0 0]] 2g4 [list [row 16 8.0 0]]]
} -returnCodes error -match glob -result {*no high-gain run at code 5*}

test mode-no-mid {high-gain runs without the mid code fail} -body {
    set core [dict create 1g9 [list [row 8 20.0 1e-4]] 2g4 [list [row 8 18.0 1e-4]]]
    params::mode $core [dict create 1g9 [list [row 8 10.0 0]] 2g4 [list [row 8 8.0 0]]]
} -returnCodes error -match glob -result {*no high-gain run at the mid code 16*}

test mode-one-run {a band with a single low-gain run fails} -body {
    set core [dict create 1g9 [list [row 16 20.0 1e-4]] 2g4 [list [row 16 18.0 1e-4]]]
    params::mode $core [dict create 1g9 [list [row 16 10.0 0]] 2g4 [list [row 16 8.0 0]]]
} -returnCodes error -match glob -result {*1 low-gain runs in the 1g9 band*}

cleanupTests
