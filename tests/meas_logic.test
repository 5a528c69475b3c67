# ----------------------------------------------------------------------------
# meas_logic.test     Known-answer cases for the SAR bench's figures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. meas logic.tcl]

# ---- bench output -------------------------------------------------------------

# Output of a bench that ran to its end, with the four counts given.
proc bench_output {failures unknowns checks reads {end 1}} {
    set lines [list \
        "check failed at 36000.1 ns: code at done, target 13: 19, model 14" \
        "checks_run = $checks" \
        "outputs_read = $reads" \
        "failures = $failures" \
        "reset_unknowns = $unknowns"]
    if {$end} {
        lappend lines "end of logic bench"
    }
    lappend lines "benches/sar_tb.sv:273: \$finish called at 1936150100 (1ps)"
    join $lines \n
}

test figures-known {the four counts are read as printed} -body {
    logic::figures [bench_output 3 5 6448 391275]
} -result {failures 3 reset_unknowns 5 checks_run 6448 outputs_read 391275}

# failures and reset_unknowns are read from their own lines, not each other's.
test figures-order {unequal failures and unknowns in the other order} -body {
    set figures [logic::figures [bench_output 5 3 6448 391275]]
    list [dict get $figures failures] [dict get $figures reset_unknowns]
} -result {5 3}

test figures-no-end {output that stops before the bench's end is an error} -body {
    logic::figures [bench_output 0 0 6448 391275 0]
} -returnCodes error -match glob -result {*did not reach its end*}

test figures-fatal {a FATAL from the simulator is an error} -body {
    logic::figures "FATAL: benches/sar_tb.sv:280: logic bench: time limit reached\n[bench_output 0 0 6448 391275]"
} -returnCodes error -match glob -result {*simulator said: FATAL*}

test figures-garbled {a count that is not a whole number is an error} -body {
    logic::figures [bench_output x 0 6448 391275]
} -returnCodes error -match glob -result {*failures = 'x', not a count*}

test figures-missing {output without reset_unknowns is an error} -body {
    logic::figures [string map {"reset_unknowns = 0" ""} [bench_output 0 0 6448 391275]]
} -returnCodes error -match glob -result {*0 lines of reset_unknowns*}

test figures-twice {a count printed twice is an error} -body {
    logic::figures "failures = 0\n[bench_output 0 0 6448 391275]"
} -returnCodes error -match glob -result {*2 lines of failures*}

test figures-no-checks {a bench that ran no check is an error} -body {
    logic::figures [bench_output 0 0 0 0]
} -returnCodes error -match glob -result {*ran no check*}

cleanupTests
