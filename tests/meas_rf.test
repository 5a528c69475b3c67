# ----------------------------------------------------------------------------
# meas_rf.test        Cases for the RF measurement procedures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas rf.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---- Rollett factor --------------------------------------------------------

test rollett-pad {matched 6 dB pad gives K of 2.125} -body {
    near [rf::rollett {0 0} {0.5 0} {0.5 0} {0 0}] 2.125 1e-9
} -result 1

test rollett-delta-sign {S11 S22 cancels S12 S21 in delta, K is exactly 1} -body {
    near [rf::rollett {0.5 0} {0.5 0} {0.5 0} {0.5 0}] 1.0 1e-9
} -result 1

test rollett-complex {complex entries, K by hand 0.78} -body {
    # delta = (0.3j)(0.3j) - (0.1)(2) = -0.29, |delta|^2 = 0.0841
    near [rf::rollett {0 0.3} {0.1 0} {2 0} {0 0.3}] [expr {(1 - 0.09 - 0.09 + 0.0841) / 0.4}] 1e-9
} -result 1

test rollett-no-feedback {zero reverse transmission is an error} -body {
    rf::rollett {0 0} {0 0} {1 0} {0 0}
} -returnCodes error -match glob -result {*undefined*}

test rollett-garbled {a garbled entry is an error} -body {
    rf::rollett {0 0} {0.5 x} {0.5 0} {0 0}
} -returnCodes error -match glob -result {*not a complex number*}

# ---- Edwards-Sinsky factor -------------------------------------------------

test mu-pad {matched 6 dB pad gives mu of 4} -body {
    # delta = -0.25, S22 - conj(S11) delta = 0, |S12 S21| = 0.25
    near [rf::mu {0 0} {0.5 0} {0.5 0} {0 0}] 4.0 1e-9
} -result 1

test mu-below-one {potentially unstable two-port, mu 0.690 by hand} -body {
    # delta = 0.12 - 0.5 = -0.38, |0.2 + 0.6 * 0.38| + 0.5 = 0.928
    near [rf::mu {0.6 0} {0.1 0} {5 0} {0.2 0}] [expr {0.64 / 0.928}] 1e-9
} -result 1

test mu-swapped-ports {S11 and S22 exchanged give the output-side 0.816} -body {
    # the same two-port seen from its output: 0.96 / (|0.6 + 0.2 * 0.38| + 0.5)
    near [rf::mu {0.2 0} {0.1 0} {5 0} {0.6 0}] [expr {0.96 / 1.176}] 1e-9
} -result 1

test mu-conjugate {complex S11 is conjugated, mu 1.681 by hand} -body {
    # delta = -0.2 + 0.15j, conj(S11) delta = 0.075 + 0.1j,
    # |0.225 - 0.1j| = 0.24622, mu = 0.75 / (0.24622 + 0.2)
    near [rf::mu {0 0.5} {0.1 0} {2 0} {0.3 0}] [expr {0.75 / (sqrt(0.060625) + 0.2)}] 1e-9
} -result 1

test mu-garbled {a garbled entry is an error} -body {
    rf::mu {0 0} {0.5 0} {nan 0} {0 0}
} -returnCodes error -match glob -result {*not a complex number*}

test mu-missing {a missing part is an error} -body {
    rf::mu {0 0} {0.5} {0.5 0} {0 0}
} -returnCodes error -match glob -result {*not a complex number*}

# ---- gain and noise figure -------------------------------------------------

test gain-matched {half the EMF at the output is 0 dB} -body {
    near [rf::gain_db {0.5 0} 1.0] 0.0 1e-9
} -result 1

test gain-phasor {output 3+4j on 1 V EMF is 20 dB} -body {
    near [rf::gain_db {3 4} 1.0] 20.0 1e-9
} -result 1

test gain-emf-scale {EMF of 2 V halves the gain} -body {
    near [rf::gain_db {3 4} 2.0] [expr {20.0 - 20.0 * log10(2)}] 1e-9
} -result 1

test nf-equal-noise {device noise equal to the source's is 3.01 dB} -body {
    set source [expr {sqrt(4 * 1.380649e-23 * 290 * 50)}]
    near [rf::nf_db $source 50] [expr {10 * log10(2)}] 1e-9
} -result 1

test nf-noiseless {noiseless amplifier is 0 dB} -body {
    rf::nf_db 0 50
} -result 0.0

test nf-bad-resistance {zero source resistance is an error} -body {
    rf::nf_db 1e-9 0
} -returnCodes error -match glob -result {*out of range*}

# ---- worst of a band -------------------------------------------------------

test worst-min-ascending {lowest of rising values} -body {
    rf::worst {12.5 13.0 14.2} min
} -result 12.5

test worst-min-descending {lowest of falling values} -body {
    rf::worst {14.2 13.0 12.5} min
} -result 12.5

test worst-max-ascending {highest of rising values} -body {
    rf::worst {2.1 2.4 3.3} max
} -result 3.3

test worst-max-descending {highest of falling values} -body {
    rf::worst {3.3 2.4 2.1} max
} -result 3.3

test worst-empty {no values is an error} -body {
    rf::worst {} min
} -returnCodes error -match glob -result {*no values*}

test worst-garbled {a non-number is an error} -body {
    rf::worst {1.0 nan? 2.0} max
} -returnCodes error -match glob -result {*not a number*}

# ---- interpolation ---------------------------------------------------------

test at-between {linear interpolation between two points} -body {
    near [rf::at {{1.0 10.0} {3.0 20.0}} 1 2.5] 17.5 1e-12
} -result 1

test at-falling-scale {interpolation on a falling scale} -body {
    near [rf::at {{3.0 20.0} {1.0 10.0}} 1 1.5] 12.5 1e-12
} -result 1

test at-outside {a point outside the data is an error} -body {
    rf::at {{1.0 10.0} {3.0 20.0}} 1 4.0
} -returnCodes error -match glob -result {*outside*}

# ---- curves -------------------------------------------------------------------

test join-curves {three sweeps join into rows in argument order} -body {
    rf::join_curves {{1e9 15.0} {2e9 14.0}} {{1e9 2.1} {2e9 2.4}} {{1e9 -3.0} {2e9 -12.5}}
} -result {{1e9 15.0 2.1 -3.0} {2e9 14.0 2.4 -12.5}}

test join-curves-order {exchanged arguments exchange the columns} -body {
    rf::join_curves {{1e9 2.1} {2e9 2.4}} {{1e9 15.0} {2e9 14.0}}
} -result {{1e9 2.1 15.0} {2e9 2.4 14.0}}

test join-curves-count {sweeps of unequal length are an error} -body {
    rf::join_curves {{1e9 15.0} {2e9 14.0}} {{1e9 2.1}}
} -returnCodes error -match glob -result {*cannot be joined*}

test join-curves-frequency {a point at another frequency is an error} -body {
    rf::join_curves {{1e9 15.0} {2e9 14.0}} {{1e9 2.1} {2.5e9 2.4}}
} -returnCodes error -match glob -result {*differ at point 1*}

test join-curves-garbled {a garbled value is an error} -body {
    rf::join_curves {{1e9 15.0} {2e9 nan}}
} -returnCodes error -match glob -result {*not a pair of numbers*}

test join-curves-empty {no curve is an error} -body {
    rf::join_curves
} -returnCodes error -match glob -result {*no curves*}

cleanupTests
