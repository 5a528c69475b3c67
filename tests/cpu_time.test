# ----------------------------------------------------------------------------
# cpu_time.test       Cases for the CPU time report of CI
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here   [file dirname [file normalize [info script]]]
set script [file join $here .. tools cpu_time.tcl]

# ---- folders of a made-up sign-off

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle $text
    close $handle
}

proc report {args} {
    exec [info nameofexecutable] $::script {*}$args 2>@1
}

set root [makeDirectory cpu_root]
foreach {bench corner seconds} {cal tt 60.5 cal slow_hot 70.5 model tt 300} {
    write [file join $root ormeta spec $bench $corner command.log] "cal_code = 14\ncpu_s = $seconds"
}
write [file join $root ormeta faults swapped_outputs run spec cal tt command.log] "cpu_s = 40"
set steps [makeDirectory cpu_steps]
write [file join $steps build.time] "10.0 8.0 2.0"
write [file join $steps ormeta.time] "600.0 1100.0 100.0"

# ---- sums

test sums-benches {bench runs add up per bench, faults apart} -body {
    set output [report $root]
    list [regexp -line {^ormeta\s+spec\s+cal\s+2\s+131\s+cpu$} $output] \
         [regexp -line {^ormeta\s+fault swapped_outputs\s+cal\s+1\s+40\s+cpu$} $output] \
         [regexp -line {^benches: 471 s} $output]
} -result {1 1 1}

test sums-steps {each step's user and system times add up to the CI total} -body {
    set output [report $root $steps]
    list [regexp -line {^ormeta\s+600\s+1200$} $output] \
         [regexp -line {^CI: 1210 s, 20.2 CPU-minutes$} $output]
} -result {1 1}

# ---- missing or garbled input

test missing-folder {a sign-off folder that is not there fails} -body {
    report [file join $root no_such_folder]
} -returnCodes error -match glob -result {*no sign-off folder*}

test missing-log {a run folder without its log fails} -setup {
    file mkdir [file join $root ormeta spec replica tt]
} -body {
    report $root
} -cleanup {
    file delete -force [file join $root ormeta spec replica]
} -returnCodes error -match glob -result {*no log in*}

test garbled-step {a step time that is not three numbers fails} -setup {
    write [file join $steps tests.time] "Command exited with non-zero status 1"
} -body {
    report $root $steps
} -cleanup {
    file delete [file join $steps tests.time]
} -returnCodes error -match glob -result {*not wall, user and system seconds*}

cleanupTests
