# ----------------------------------------------------------------------------
# model_fit.test      Cases for the model's least-squares fits
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. model fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---- polynomial

test line-known {a line through exact points is recovered} -body {
    lassign [fit::polynomial {0 1 2 3} {1.0 3.0 5.0 7.0} 1] c0 c1
    list [near $c0 1.0 1e-12] [near $c1 2.0 1e-12]
} -result {1 1}

test line-order {the same points given in reverse order give the same line} -body {
    lassign [fit::polynomial {3 2 1 0} {7.0 5.0 3.0 1.0} 1] c0 c1
    list [near $c0 1.0 1e-12] [near $c1 2.0 1e-12]
} -result {1 1}

test quadratic-known {a parabola with a negative term is recovered} -body {
    set xs {-2 -1 0 1 2 3}
    set ys [lmap x $xs {expr {0.5 - 1.5 * $x + 0.25 * $x * $x}}]
    lassign [fit::polynomial $xs $ys 2] c0 c1 c2
    list [near $c0 0.5 1e-9] [near $c1 -1.5 1e-9] [near $c2 0.25 1e-9]
} -result {1 1 1}

test line-least-squares {scattered points give the least-squares slope} -body {
    lassign [fit::polynomial {0 1 2} {0.0 2.0 1.0} 1] c0 c1
    list [near $c0 0.5 1e-12] [near $c1 0.5 1e-12]
} -result {1 1}

test polynomial-short {too few points fail} -body {
    fit::polynomial {1 2} {1.0 2.0} 2
} -returnCodes error -match glob -result {*fewer than 3*}

test polynomial-garbled {a value that is not a number fails} -body {
    fit::polynomial {1 2 3} {1.0 x 2.0} 1
} -returnCodes error -match glob -result {*not a number*}

test polynomial-lengths {unequal lists fail} -body {
    fit::polynomial {1 2 3} {1.0 2.0} 1
} -returnCodes error -match glob -result {*against*}

test polynomial-degenerate {one abscissa repeated does not fix a line} -body {
    fit::polynomial {2 2 2} {1.0 2.0 3.0} 1
} -returnCodes error -match glob -result {*do not fix*}

test ratio-known {slope through the origin} -body {
    near [fit::ratio {1.0 2.0 4.0} {3.0 6.0 12.0}] 3.0 1e-12
} -result 1

# ---- EKV law

set currents {}
for {set k 0} {$k < 32} {incr k} { lappend currents [expr {18e-6 * (1.0 + 0.045 * $k)}] }
set gms [lmap i $currents {fit::ekv_gm $i 0.034 9e-6}]

test ekv-known {n Ut and Is of an exact law are recovered} -body {
    lassign [fit::ekv $currents $gms] n_ut i_spec
    list [near $n_ut 0.034 1e-4] [near $i_spec 9e-6 1e-3]
} -result {1 1}

test ekv-reversed {currents given from the top down give the same law} -body {
    lassign [fit::ekv [lreverse $currents] [lreverse $gms]] n_ut i_spec
    list [near $n_ut 0.034 1e-4] [near $i_spec 9e-6 1e-3]
} -result {1 1}

test ekv-weak {a law deep in weak inversion gives gm/Id of 1/(n Ut)} -body {
    set weak [lmap i $currents {expr {$i * 1e-4}}]
    set gm [lmap i $weak {fit::ekv_gm $i 0.034 9e-6}]
    lassign [fit::ekv $weak $gm] n_ut i_spec
    near [expr {[fit::ekv_gm 1e-9 $n_ut $i_spec] / 1e-9}] [expr {1.0 / 0.034}] 1e-3
} -result 1

test ekv-narrow {currents that hardly vary do not fix Is} -body {
    fit::ekv {1e-5 1.01e-5 1.02e-5} {1e-4 1.01e-4 1.02e-4}
} -returnCodes error -match glob -result {*too little*}

test ekv-negative {a negative transconductance fails} -body {
    fit::ekv {1e-5 2e-5 4e-5} {1e-4 -1e-4 2e-4}
} -returnCodes error -match glob -result {*not positive*}

cleanupTests
