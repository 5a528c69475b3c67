# ----------------------------------------------------------------------------
# meas_compression.test   Cases for the intercept and 1 dB point procedures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas compression.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Two tones of amplitude a each through y = a1 x + a3 x^3, sampled on a grid
# whose step alternates between two lengths.
proc cubic_two_tone {a a1 a3 f1 f2 stop} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    set time 0.0
    set toggle 0
    while {$time <= $stop * 1.0000001} {
        set x [expr {$a * (sin(2*$pi*$f1*$time) + sin(2*$pi*$f2*$time))}]
        lappend samples [list $time [expr {$a1 * $x + $a3 * $x ** 3}]]
        set time [expr {$time + ($toggle ? 2e-12 : 6e-12)}]
        set toggle [expr {!$toggle}]
    }
    return $samples
}

# ---- intercept

set a 0.02
set a1 4.0
set a3 -2.0
set samples [cubic_two_tone $a $a1 $a3 2.40e9 2.48e9 25e-9]
set fundamental [expr {$a1 * $a + 2.25 * $a3 * $a ** 3}]
set product [expr {0.75 * abs($a3) * $a ** 3}]
set expected [expr {-30.0 + 10.0 * log10($fundamental / $product)}]

test iip3-cubic {intercept of a cubic from its two tones and products} -body {
    near [compression::iip3_dbm $samples 2.40e9 2.48e9 0 25e-9 -30.0] $expected 0.05
} -result 1

test iip3-input-level {the input level shifts the intercept one for one} -body {
    set low  [compression::iip3_dbm $samples 2.40e9 2.48e9 0 25e-9 -30.0]
    set high [compression::iip3_dbm $samples 2.40e9 2.48e9 0 25e-9 -20.0]
    near [expr {$high - $low}] 10.0 1e-9
} -result 1

test iip3-tones-swapped {tones given in the wrong order fail} -body {
    compression::iip3_dbm $samples 2.48e9 2.40e9 0 25e-9 -30.0
} -returnCodes error -match glob -result {*not in order*}

test iip3-empty {no samples fail} -body {
    compression::iip3_dbm {} 2.40e9 2.48e9 0 25e-9 -30.0
} -returnCodes error -match glob -result {*cover*}

# ---- 1 dB point

test p1db-between-levels {gain falls through 1 dB halfway between two levels} -body {
    compression::p1db_dbm {-30 -20 -10 0} {15.0 14.9 14.5 13.5}
} -result -5.0

test p1db-first-step {a drop of 2 dB in the first step puts the point halfway} -body {
    compression::p1db_dbm {-30 -10} {15.0 13.0}
} -result -20.0

test p1db-rising-gain {gain expansion ahead of compression is passed over} -body {
    near [compression::p1db_dbm {-30 -20 -10 0} {15.0 15.4 14.6 13.0}] -6.25 1e-9
} -result 1

test p1db-never {a gain that never falls by 1 dB fails} -body {
    compression::p1db_dbm {-30 -20 -10} {15.0 14.8 14.5}
} -returnCodes error -match glob -result {*less than 1 dB*}

test p1db-lengths {levels and gains of unequal length fail} -body {
    compression::p1db_dbm {-30 -20 -10} {15.0 14.8}
} -returnCodes error -match glob -result {*levels against*}

test p1db-garbled {a gain that is not a number fails} -body {
    compression::p1db_dbm {-30 -20} {15.0 abc}
} -returnCodes error -match glob -result {*not a number*}

test p1db-order {levels that do not rise fail} -body {
    compression::p1db_dbm {-20 -30 -10} {15.0 14.0 13.0}
} -returnCodes error -match glob -result {*do not rise*}

test emf-zero-dbm {0 dBm into 50 ohm is an EMF of 0.632 V} -body {
    near [compression::emf 0] 0.632456 1e-5
} -result 1

cleanupTests
