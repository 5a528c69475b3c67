# ----------------------------------------------------------------------------
# mismatch_table.test Cases for the table of the mismatch runs
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools mismatch_table.tcl]

proc write_sample {folder corner number code open trip gain} {
    set path [file join $folder spec cal ${corner}_sample_$number command.log]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "cal_code = $code\nopen_searches = $open\ntrip_residual_mv = $trip"
    puts $handle "calgain_1g9_db = $gain\ncalgain_2g4_db = [expr {$gain - 1.0}]"
    puts $handle "code16_gain_1g9_db = 15.0\ncode16_gain_2g4_db = [expr {15.0 + 0.1 * $number}]"
    close $handle
}

# ---- rows

set folder [makeDirectory mismatch_run]
write_sample $folder tt 1 14 0 0.0 15.6
write_sample $folder tt 2 13 0 -0.4 15.4
write_sample $folder tt 3 16 1 0.2 15.8
write_sample $folder fast_hot 1 18 0 0.0 15.7
write_sample $folder fast_hot 2 17 0 0.0 15.7

test rows-known {ranges, open samples and sigmas of known samples, both corners in order} -body {
    set rows [corner_rows $folder {tt fast_hot}]
    set tt [lindex $rows 0]
    set hot [lindex $rows 1]
    list [dict get $tt corner] [dict get $tt samples] [dict get $tt open] \
         [dict get $tt code_low] [dict get $tt code_high] [dict get $tt trip_low] [dict get $tt trip_high] \
         [format %.4f [dict get $tt sigma_1g9]] [format %.4f [dict get $tt sigma_2g4]] \
         [format %.4f [dict get $tt sigma16_2g4]] [dict get $hot corner] [dict get $hot open] \
         [format %.4f [dict get $hot sigma_1g9]]
} -result {tt 3 3 13 16 -0.4 0.2 0.2000 0.2000 0.1000 fast_hot {} 0.0000}

# ---- missing or garbled input

test missing-corner {a corner with no samples fails} -body {
    corner_rows $folder {slow_cold}
} -returnCodes error -match glob -result {*no samples of the cal bench at slow_cold*}

test garbled-figure {a sample that printed no open_searches fails} -setup {
    set path [file join $folder spec cal tt_sample_4 command.log]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle "cal_code = 14"
    close $handle
} -body {
    corner_rows $folder {tt}
} -cleanup {
    file delete -force [file dirname $path]
} -returnCodes error -match glob -result {*printed no*}

cleanupTests
