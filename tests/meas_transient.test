# ----------------------------------------------------------------------------
# meas_transient.test  Known-answer cases for the transient measurements
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. meas transient.tcl]

set folder [makeDirectory meas_transient]

# ---- signal writers ---------------------------------------------------------

proc write_rows {name rows} {
    set path [file join $::folder $name]
    set handle [open $path w]
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
    return $path
}

proc level {time rise high} {
    if {$rise eq ""} { return 0.0 }
    if {$time <= $rise} { return 0.0 }
    if {$time >= $rise + 1e-9} { return $high }
    return [expr {$high * ($time - $rise) / 1e-9}]
}

# 20 MHz clock rising at 25 ns + k 50 ns with 1 ns edges, a rst_n release and
# a done edge, sampled on an uneven grid.
proc clock_file {name supply release done {invert 0}} {
    set rows {}
    set time 0.0
    set step 0
    while {$time < 2.2e-6} {
        set phase [expr {fmod($time - 25e-9 + 50e-9, 50e-9)}]
        if {$phase < 1e-9} {
            set clk [expr {$supply * $phase / 1e-9}]
        } elseif {$phase < 25e-9} {
            set clk $supply
        } elseif {$phase < 26e-9} {
            set clk [expr {$supply * (26e-9 - $phase) / 1e-9}]
        } else {
            set clk 0.0
        }
        if {$invert} { set clk [expr {$supply - $clk}] }
        lappend rows [list $time $clk [level $time $release $supply] [level $time $done $supply]]
        set time [expr {$time + ([incr step] % 3 == 0 ? 0.7e-9 : 0.2e-9)}]
    }
    return [write_rows $name [linsert $rows 0 {time v(clk) v(rst_n) v(done)}]]
}

# ---- cycle count ------------------------------------------------------------

# Edge 29 after a release at 200 ns is at 1625 ns, so done rises 1.2 ns later.
# Counting falling edges gives 28, counting both gives 57.
test cycle-count-known {29 rising edges from release to done} -body {
    transient::cycle_count [clock_file known.dat 1.2 200e-9 1626.2e-9] 1.2
} -result 29

test cycle-count-short {done after 14 edges} -body {
    transient::cycle_count [clock_file short.dat 1.2 200e-9 876.2e-9] 1.2
} -result 14

test cycle-count-edge-direction {an inverted clock moves the count} -body {
    transient::cycle_count [clock_file inverted.dat 1.2 200e-9 1626.2e-9 1] 1.2
} -result 28

test cycle-count-low-supply {threshold follows the supply} -body {
    transient::cycle_count [clock_file low.dat 1.08 200e-9 1626.2e-9] 1.08
} -result 29

test cycle-count-no-release {rst_n never rises} -body {
    transient::cycle_count [clock_file norelease.dat 1.2 "" 1626.2e-9] 1.2
} -returnCodes error -match glob -result {*rst_n never rises*}

test cycle-count-no-done {done never rises} -body {
    transient::cycle_count [clock_file nodone.dat 1.2 200e-9 ""] 1.2
} -returnCodes error -match glob -result {*done never rises*}

test cycle-count-missing {missing file} -body {
    transient::cycle_count [file join $folder absent.dat] 1.2
} -returnCodes error -match glob -result {*cannot read*}

test cycle-count-garbled {text inside the data} -body {
    transient::cycle_count [write_rows garbled.dat {
        {0 0 0 0} {1e-9 1.2 0 0} {2e-9 x 1.2 0} {3e-9 0 1.2 1.2}
    }] 1.2
} -returnCodes error -match glob -result {*not a number*}

test cycle-count-short-row {a row with a column missing} -body {
    transient::cycle_count [write_rows ragged.dat {
        {0 0 0 0} {1e-9 1.2 0} {2e-9 0 1.2 0}
    }] 1.2
} -returnCodes error -match glob -result {*columns*}

test cycle-count-bad-supply {supply is not a voltage} -body {
    transient::cycle_count [clock_file supply.dat 1.2 200e-9 1626.2e-9] -1
} -returnCodes error -match glob -result {*positive voltage*}

test cycles-times {release and done times beside the count} -body {
    set rows [transient::read_table [clock_file times.dat 1.2 200e-9 1626.2e-9] 4]
    set edges [transient::cycles $rows 1.2]
    list [dict get $edges cycles] [format %.1f [expr {1e9 * [dict get $edges release_time]}]] \
         [format %.1f [expr {1e9 * [dict get $edges done_time]}]]
} -result {29 200.5 1626.7}

# The last rising clock edge before done crosses half the supply at 1625.5 ns,
# and the falling edge before it at 1600.5 ns must not be taken.
test last-rise {last rising edge before a time} -body {
    set rows [transient::read_table [clock_file times.dat 1.2 200e-9 1626.2e-9] 4]
    format %.1f [expr {1e9 * [transient::last_rise $rows 1 1.2 1626e-9]}]
} -result 1625.5

test last-rise-none {no rising edge before the time} -body {
    set rows [transient::read_table [clock_file times.dat 1.2 200e-9 1626.2e-9] 4]
    transient::last_rise $rows 1 1.2 10e-9
} -returnCodes error -match glob -result {*never rises*}

# ---- supply power -----------------------------------------------------------

# 2 mA for 100 ns then 4 mA for 100 ns at 1.2 V, on an uneven grid, averages
# 3.6 mW over the whole window and 4.8 mW over its second half.
set step_rows {{0 1.2 2e-3} {13e-9 1.2 2e-3} {99.9e-9 1.2 2e-3} {100.1e-9 1.2 4e-3}
               {170e-9 1.2 4e-3} {200e-9 1.2 4e-3}}

test power-steps {trapezoids on an uneven grid} -body {
    format %.4f [expr {1e3 * [transient::supply_power [write_rows step.dat $step_rows] 0 200e-9]}]
} -result 3.6000

test power-window {window inside the data} -body {
    format %.4f [expr {1e3 * [transient::supply_power [write_rows step.dat $step_rows] 110e-9 200e-9]}]
} -result 4.8000

# A current ramp from 0 to 2 mA at 1 V averages 1 mW, and 1.5 mW over the
# ramp's second half.
test power-ramp {linear current} -body {
    set path [write_rows ramp.dat {{0 1.0 0} {10e-9 1.0 0.2e-3} {70e-9 1.0 1.4e-3} {100e-9 1.0 2e-3}}]
    list [format %.4f [expr {1e3 * [transient::supply_power $path 0 100e-9]}]] \
         [format %.4f [expr {1e3 * [transient::supply_power $path 50e-9 100e-9]}]]
} -result {1.0000 1.5000}

test power-source-sign {branch current of a delivering source} -body {
    set path [write_rows source.dat {{0 1.2 -2e-3} {50e-9 1.2 -2e-3} {100e-9 1.2 -2e-3}}]
    format %.4f [expr {1e3 * [transient::supply_power $path 0 100e-9 -1]}]
} -result 2.4000

test average-rows {average of time and value rows} -body {
    format %.4f [transient::average {{0 1.0} {1e-9 3.0} {4e-9 3.0}} 0 4e-9]
} -result 2.7500

test power-empty-window {stop before start} -body {
    transient::supply_power [write_rows step.dat $step_rows] 150e-9 150e-9
} -returnCodes error -match glob -result {*empty window*}

test power-outside {window beyond the data} -body {
    transient::supply_power [write_rows step.dat $step_rows] 0 300e-9
} -returnCodes error -match glob -result {*outside*}

test power-missing {missing file} -body {
    transient::supply_power [file join $folder absent.dat] 0 1e-9
} -returnCodes error -match glob -result {*cannot read*}

test power-garbled {nan in the data} -body {
    transient::supply_power [write_rows nan.dat {{0 1.2 1e-3} {1e-9 1.2 nan} {2e-9 1.2 1e-3}}] 0 2e-9
} -returnCodes error -match glob -result {*not a number*}

test power-backwards {time goes back} -body {
    transient::supply_power [write_rows back.dat {{0 1.2 1e-3} {2e-9 1.2 1e-3} {1e-9 1.2 1e-3}}] 0 1e-9
} -returnCodes error -match glob -result {*back in time*}

# ---- comparator trip ----------------------------------------------------------

# The strobes of a search at tt as the loop reads them, in mV: the trip lies
# between the last residual read below and the first read above.
set search {{6.81 0} {-5.70 1} {1.04 0} {-2.19 1} {-0.54 1}}

test trip-bracket {bracket from a search's strobes} -body {
    transient::trip_bracket $search
} -result {-0.54 1.04}

test trip-bracket-order {the same strobes in reverse order} -body {
    transient::trip_bracket [lreverse $search]
} -result {-0.54 1.04}

test trip-bracket-crossed {a below read above an above read} -body {
    transient::trip_bracket {{4.04 1} {1.06 1} {5.45 0} {6.81 0} {-5.70 1}}
} -result {4.04 5.45}

test trip-bracket-one-way {a search that read above only leaves its lower bound open} -body {
    transient::trip_bracket {{-30.2 0} {-14.1 0} {-6.9 0}}
} -result {{} -30.2}

test trip-bracket-below-only {a search that read below only leaves its upper bound open} -body {
    transient::trip_bracket {{20.4 1} {31.0 1} {26.3 1}}
} -result {31.0 {}}

test trip-bracket-empty {no strobes} -body {
    transient::trip_bracket {}
} -returnCodes error -match glob -result {*no strobes*}

test nearest-inside {a bracket that holds balance} -body {
    transient::nearest_balance -0.54 1.04
} -result 0.0

test nearest-above {a bracket above balance gives its lower bound} -body {
    transient::nearest_balance 2.77 4.08
} -result 2.77

test nearest-below {a bracket below balance gives its upper bound} -body {
    transient::nearest_balance -4.08 -2.77
} -result -2.77

test nearest-open-low {an open lower side below balance} -body {
    transient::nearest_balance {} -30.2
} -result -30.2

test nearest-open-high {an open upper side above balance} -body {
    transient::nearest_balance 31.0 {}
} -result 31.0

test nearest-open-holds {an open side that reaches balance} -body {
    transient::nearest_balance {} 1.5
} -result 0.0

test nearest-none {no bound at all} -body {
    transient::nearest_balance {} {}
} -returnCodes error -match glob -result {*no bound*}

test trip-bracket-garbled {a decision that is not 0 or 1} -body {
    transient::trip_bracket {{1.0 0} {-1.0 high}}
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test trip-bracket-nan {a residual that is not a number} -body {
    transient::trip_bracket {{1.0 0} {nan 1}}
} -returnCodes error -match glob -result {*not a number*}

test trip-bracket-short {a strobe without its decision} -body {
    transient::trip_bracket {{1.0 0} {-1.0}}
} -returnCodes error -match glob -result {*not a residual and a decision*}

# ---- result -----------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
