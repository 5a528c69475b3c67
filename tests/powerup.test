# ----------------------------------------------------------------------------
# powerup.test        Cases for the power-up bench's own measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. benches powerup.tcl]

# ---- settled code ----------------------------------------------------------

test code-msb-first {levels are read MSB first} -body {
    powerup::code_of {1.2 0 0 0 0} 1.2
} -result 16

test code-lsb {the last level is the LSB} -body {
    powerup::code_of {0 0 0 0 1.2} 1.2
} -result 1

test code-eleven {0 1 0 1 1 is code 11} -body {
    powerup::code_of {0.01 1.19 0.02 1.18 1.2} 1.2
} -result 11

test code-threshold {a level just under half the supply is a zero} -body {
    powerup::code_of {0.59 0.61} 1.2
} -result 1

test code-garbled {a garbled level is an error} -body {
    powerup::code_of {1.2 high} 1.2
} -returnCodes error -match glob -result {*not a number*}

test code-empty {no levels is an error} -body {
    powerup::code_of {} 1.2
} -returnCodes error -match glob -result {*no bit levels*}

# ---- sampled values --------------------------------------------------------

test value-at-holds {the value at a time is the last sample at or before it} -body {
    powerup::value_at {{0 1.0} {1e-9 2.0} {2e-9 3.0}} 1 1.5e-9
} -result 2.0

test value-at-exact {a sample exactly at the time is taken} -body {
    powerup::value_at {{0 1.0} {1e-9 2.0} {2e-9 3.0}} 1 2e-9
} -result 3.0

test value-at-before {a time before the first sample is an error} -body {
    powerup::value_at {{1e-9 2.0}} 1 0.5e-9
} -returnCodes error -match glob -result {*no sample*}

# ---- strobes ----------------------------------------------------------------

# Two strobes at 100 and 200 ns, the residual 1 ns before each and the
# comparator's level 25 ns after, on a 50 ns clock.
set strobe_residual {{0 0} {99e-9 -0.002} {199e-9 0.003}}
set strobe_decision {{0 0} {125e-9 1.2} {225e-9 0.0}}

test strobe-pairs-first {the first search reads residual and level as they are} -body {
    powerup::strobe_pairs {100e-9 200e-9} $strobe_residual $strobe_decision 1 1.2 50e-9
} -result {{-2.0 1} {3.0 0}}

test strobe-pairs-second {the second search inverts both} -body {
    powerup::strobe_pairs {100e-9 200e-9} $strobe_residual $strobe_decision -1 1.2 50e-9
} -result {{2.0 0} {-3.0 1}}

test strobe-pairs-early {a strobe before the first sample is an error} -body {
    powerup::strobe_pairs {0.5e-9} {{1e-9 0.0} {2e-9 0.0}} $strobe_decision 1 1.2 50e-9
} -returnCodes error -match glob -result {*no sample*}

# ---- printed figures -------------------------------------------------------

test printed-found {a printed value is read back} -body {
    rfss::printed "x = 1\nvalue0 = -2.5e-03\n" value0
} -result -2.5e-03

test printed-missing {a value that was not printed is an error} -body {
    rfss::printed "value1 = 3\n" value0
} -returnCodes error -match glob -result {*no value*}

test printed-garbled {a garbled value is an error} -body {
    rfss::printed "value0 = nan\n" value0
} -returnCodes error -match glob -result {*no value*}

# ---- CPU time and log faults -----------------------------------------------

test cpu-child {the children's user and system time are added} -body {
    rfss::child_seconds "0m0.004s 0m0.001s\n2m1.50s 0m0.25s\n"
} -result 121.75

test cpu-shell-only {the shell's own line alone is an error} -body {
    rfss::child_seconds "0m0.004s 0m0.001s\n"
} -returnCodes error -match glob -result {*no CPU time*}

test cpu-garbled {output with no times is an error} -body {
    rfss::child_seconds "child process exited abnormally"
} -returnCodes error -match glob -result {*no CPU time*}

test fault-pause {the pause of a stop command is no fault} -body {
    rfss::fault_line "doAnalyses: pause requested\ntran simulation interrupted\n"
} -result {}

test fault-failed-analysis {a failed analysis is a fault} -body {
    rfss::fault_line "doAnalyses: TRAN:  Timestep too small; time = 2e-06\n"
} -match glob -result {doAnalyses:*}

test fault-error {an error line is a fault} -body {
    rfss::fault_line "Circuit: x\nError: no such vector v(out)\n"
} -result Error

test fault-clean {a clean log has no fault} -body {
    rfss::fault_line "Circuit: x\nNo. of Data Rows : 40\n"
} -result {}

# ---- tone gain -------------------------------------------------------------

# rf_out as the transient writes it: a DC level and the tone at a given
# gain, on a grid whose step alternates between two lengths.
proc tone_output {gain_db} {
    set pi [expr {acos(-1.0)}]
    set amplitude [expr {0.5 * $powerup::tone_emf * 10 ** ($gain_db / 20.0)}]
    set omega [expr {2 * $pi * $powerup::tone_hz}]
    set time [expr {$powerup::tone_start - 1e-9}]
    set stop [expr {$powerup::tone_start + 40e-9}]
    set lines {}
    set toggle 0
    while {$time <= $stop} {
        lappend lines "$time [expr {0.7 + $amplitude * sin($omega * $time + 0.4)}]"
        set time [expr {$time + ($toggle ? 3e-12 : 8e-12)}]
        set toggle [expr {!$toggle}]
    }
    makeFile [join $lines \n] tone_output.dat
}

test tone-gain-known {a tone at 14 dB over a DC level reads 14 dB} -body {
    set path [tone_output 14.0]
    set gain [powerup::tone_gain_db [dict create output $path] 2.2e-6]
    expr {abs($gain - 14.0) < 0.01}
} -cleanup {
    removeFile tone_output.dat
} -result 1

test tone-gain-late-done {done after the tone's start is an error} -body {
    powerup::tone_gain_db [dict create output nofile.dat] $powerup::tone_start
} -returnCodes error -match glob -result {*after the tone started*}

test tone-gain-missing {a missing output file is an error} -body {
    powerup::tone_gain_db [dict create output [file join [temporaryDirectory] nofile.dat]] 2.2e-6
} -returnCodes error -match glob -result {*cannot read*}

# ---- code on the drivers -------------------------------------------------------

test code-at {the bits held at a time give the code, MSB first} -body {
    set codes {{0 0 0 0 0 0} {1e-6 1.2 0 1.2 1.2 0} {2e-6 0 1.2 1.2 1.2 1.2}}
    list [powerup::code_at $codes 1.5e-6 1.2] [powerup::code_at $codes 2e-6 1.2]
} -result {22 15}

test code-at-early {a time before the first row is an error} -body {
    powerup::code_at {{1e-6 0 0 0 0 0}} 0.5e-6 1.2
} -returnCodes error -match glob -result {*no sample*}

test nearest-balance {the code whose residual is smallest in size wins, in either order} -setup {
    source [file join [file dirname [file normalize [info script]]] .. benches model_runs.tcl]
} -body {
    list [model_runs::nearest {{12 -0.004} {13 0.0015} {14 0.003}}] \
         [model_runs::nearest {{14 0.003} {13 -0.0015} {12 -0.004}}] \
         [model_runs::nearest {{1.6e+01 0.002} {1.5e+01 -0.001}}]
} -result {13 13 15}

test nearest-empty {no codes is an error} -body {
    model_runs::nearest {}
} -returnCodes error -match glob -result {*no codes*}

# ---- command line -------------------------------------------------------------

test iref-option {the default is 50 uA, and --iref sets another current} -body {
    list [powerup::iref_option {} cal] [powerup::iref_option {--iref 40e-6} cal]
} -result {50e-6 40e-6}

test iref-option-unknown {an unknown option names the bench and fails} -body {
    powerup::iref_option {--irf 40e-6} lna
} -returnCodes error -result {lna: unknown option --irf}

# ---- ends of the searches ----------------------------------------------------

test search-end-kept {a last trial read below is kept} -body {
    list [powerup::search_end 13 1] [powerup::search_end 13 0] [powerup::search_end 31 1] [powerup::search_end 1 0]
} -result {13 12 31 0}

test search-end-even {a last trial without its least significant bit is an error} -body {
    powerup::search_end 12 1
} -returnCodes error -match glob -result {*least significant bit*}

test search-end-garbled {a reading that is not 0 or 1 is an error} -body {
    powerup::search_end 13 0.5
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test open-none {two bracketed searches inside the range are closed} -body {
    powerup::open_searches {{-1.2 0.3} {-0.4 1.1}} {12 15} 5
} -result 0

test open-sides {an open side or a rail opens a search, in either order} -body {
    list [powerup::open_searches {{-1.2 0.3} {15.9 {}}} {12 31} 5] \
         [powerup::open_searches {{{} -2.0} {-0.4 1.1}} {0 15} 5] \
         [powerup::open_searches {{-1.2 0.3} {-0.4 1.1}} {12 31} 5] \
         [powerup::open_searches {{{} 0.3} {0.2 {}}} {0 31} 5]
} -result {1 1 1 2}

test open-count {brackets and codes of unequal counts are an error} -body {
    powerup::open_searches {{-1.2 0.3}} {12 15} 5
} -returnCodes error -match glob -result {*brackets for 2 searches*}

# ---- logic under d_cosim ---------------------------------------------------

proc case_text {name} {
    set handle [open [file join [file dirname [file normalize [info script]]] cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

test cosim-unloaded {a log where d_cosim found no logic stops the bench} -body {
    powerup::cosim_loaded [case_text cosim_unloaded.log]
} -returnCodes error -match glob -result {*could not open the SAR logic*}

test cosim-loaded {a clean log passes} -body {
    powerup::cosim_loaded [case_text cosim_loaded.log]
} -result {}

test cosim-count-only {the count warning alone stops the bench} -body {
    powerup::cosim_loaded "Instance: a.xdut.xsar.asar   Message: Warning: mismatched\
        XSPICE/co-simulator output counts: 8/0.\n"
} -returnCodes error -match glob -result {*loaded no SAR logic*}

# ---- mode change -------------------------------------------------------------

# Codes and mode files as the transient writes them: code 14 held to the
# end, or turned into 15 after gain_lo rises, and vcas at 0.8 V dipping by
# dip volts after the change.
proc mode_files {last_code dip} {
    lassign [powerup::mode_times] quiet mode_time stop
    set bits [lmap bit {0 1 1 1 0} {expr {1.2 * $bit}}]
    set last [lmap bit [split [format %05b $last_code] ""] {expr {1.2 * $bit}}]
    set codes [list "0 $bits" "$mode_time $bits" "$stop $last"]
    set mode [list "0 0 0.8" "$mode_time 0 0.8" "[expr {$mode_time + 2e-9}] 1.2 [expr {0.8 - $dip}]" \
                   "$stop 1.2 0.8"]
    dict create codes [makeFile [join $codes \n] mode_codes.dat] \
                mode  [makeFile [join $mode \n] mode_levels.dat]
}

test mode-held {a held code reads no change, the pin high and the dip} -body {
    set figures [powerup::mode_change [dict create dvdd 1.2] [mode_files 14 0.05] 14]
    list [dict get $figures mode_code_change] [format %.2f [dict get $figures mode_level]] \
         [format %.1f [dict get $figures mode_vcas_dip_mv]]
} -cleanup {
    removeFile mode_codes.dat
    removeFile mode_levels.dat
} -result {0 1.00 50.0}

test mode-moved {a code that moves after the change is read, in either direction} -body {
    set up [powerup::mode_change [dict create dvdd 1.2] [mode_files 15 0.0] 14]
    set down [powerup::mode_change [dict create dvdd 1.2] [mode_files 14 0.0] 15]
    list [dict get $up mode_code_change] [dict get $down mode_code_change]
} -cleanup {
    removeFile mode_codes.dat
    removeFile mode_levels.dat
} -result {1 -1}

test mode-short {a run that ends before the settling time is an error} -body {
    set path [makeFile "0 0 1.2 1.2 1.2 0\n1e-6 0 1.2 1.2 1.2 0" mode_codes.dat]
    powerup::mode_change [dict create dvdd 1.2] [dict create codes $path mode nofile.dat] 14
} -cleanup {
    removeFile mode_codes.dat
} -returnCodes error -match glob -result {*ended at*}

test mode-missing {a missing mode file is an error} -body {
    set files [mode_files 14 0.0]
    dict set files mode [file join [temporaryDirectory] nofile.dat]
    powerup::mode_change [dict create dvdd 1.2] $files 14
} -cleanup {
    removeFile mode_codes.dat
    removeFile mode_levels.dat
} -returnCodes error -match glob -result {*cannot read*}

test mode-source-level {gain_lo is held at its level, and a level other than 0 or 1 is an error} -body {
    set setup [dict create vdd 1.2 dvdd 1.2 iref 50e-6]
    set low [regexp -line {^vgain .* dc 0(\.0)?$} [powerup::sources $setup 0]]
    set high [regexp -line {^vgain .* dc 1.2$} [powerup::sources [dict merge $setup {gain_lo 1}] 0]]
    list $low $high [catch {powerup::sources [dict merge $setup {gain_lo 2}] 0}]
} -result {1 1 1}

test mode-source-step {in the transient gain_lo rises at the mode time} -body {
    set setup [dict create vdd 1.2 dvdd 1.2 iref 50e-6 mode_time 2.5e-6]
    regexp -line {^vgain .*pwl\(0 0 2.5e-6 0 2.50[0-9]*e-0?6 1.2\)$} [powerup::sources $setup 1]
} -result 1

cleanupTests
