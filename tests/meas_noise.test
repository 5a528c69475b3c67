# ----------------------------------------------------------------------------
# meas_noise.test     Cases for the noise contribution procedures
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas noise.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The case holds M1 at twice the source's output noise and Rg at once, with
# a gain of 2 from the EMF, so F is 4 (6.02 dB), M1 takes half the output
# noise and Rg a quarter.
set handle [open [file join [file dirname [file normalize [info script]]] cases noise_summary.txt] r]
set summary_text [read $handle]
close $handle

set core_groups {
    m1 {n.x.xcore.xm1.*}
    lg {r.xpackage.rg}
}

# ---- summary ---------------------------------------------------------------

test summary-spectra {input and output densities are read} -body {
    set summary [noise::summary $summary_text]
    list [near [dict get $summary input] 1.5499449216e-09 1e-18] \
         [near [dict get $summary output] 3.0998898432e-09 1e-18]
} -result {1 1}

test summary-spaced-names {names holding spaces are read whole} -body {
    dict exists [dict get [noise::summary $summary_text] densities] \
        {n.x.xr.nr1_body thermal noise}
} -result 1

test summary-garbled {a garbled value is an error} -body {
    noise::summary "inoise_spectrum = 1e-9\nonoise_r1 = 2.0e-9x\nonoise_spectrum = 2e-9\n"
} -returnCodes error -match glob -result {*holds no number*}

test summary-missing {a summary without its spectrum is an error} -body {
    noise::summary "onoise_r1 = 2.0e-9\n"
} -returnCodes error -match glob -result {*lacks*}

# ---- devices ---------------------------------------------------------------

test devices-totals {a device's own sources are left out} -body {
    lsort [dict keys [noise::devices [noise::summary $summary_text]]]
} -result {n.x.xcore.xm1.nsg13_lv_nmos n.x.xr.nr1 r.xpackage.rg}

test devices-short {devices that miss the output spectrum are an error} -body {
    set text [regsub -all -line {^onoise_r\.xpackage\.rg.*$} $summary_text {}]
    noise::devices [noise::summary $text]
} -returnCodes error -match glob -result {*add up*}

# ---- groups ----------------------------------------------------------------

test groups-sums {each group sums its devices, the rest takes the others} -body {
    set summary [noise::summary $summary_text]
    set sums [noise::groups [noise::devices $summary] $core_groups]
    set source [expr {4 * 1.380649e-23 * 290 * 50 * 4}]
    list [near [expr {[dict get $sums m1] / $source}] 2.0 1e-6] \
         [near [expr {[dict get $sums lg] / $source}] 1.0 1e-6] \
         [dict get $sums rest]
} -result {1 1 0.0}

test groups-first-match {a device matching two groups joins the first} -body {
    set powers {a.m1 1.0 a.m2 2.0 b.m3 4.0}
    list [noise::groups $powers {first a.* second {a.m1 b.*}}] \
         [noise::groups $powers {second {a.m1 b.*} first a.*}]
} -result {{first 3.0 second 4.0 rest 0.0} {second 5.0 first 2.0 rest 0.0}}

test groups-unmatched {a group that matches no device is an error} -body {
    noise::groups {a.m1 1.0} {m1 a.m1 m2 a.m2}
} -returnCodes error -match glob -result {*no device matches group m2*}

# ---- breakdown -------------------------------------------------------------

test breakdown-figure {F of 4 is 6.02 dB} -body {
    set summary [noise::summary $summary_text]
    set sums [noise::groups [noise::devices $summary] $core_groups]
    near [dict get [noise::breakdown $summary $sums 50.0] nf_db] [expr {10 * log10(4)}] 1e-6
} -result 1

test breakdown-shares {M1 takes half, Rg and the source a quarter each} -body {
    set summary [noise::summary $summary_text]
    set sums [noise::groups [noise::devices $summary] $core_groups]
    set result [noise::breakdown $summary $sums 50.0]
    list [near [dict get $result m1 pct] 50.0 1e-4] \
         [near [dict get $result lg pct] 25.0 1e-4] \
         [near [dict get $result source_pct] 25.0 1e-4]
} -result {1 1 1}

test breakdown-steps {noiseless M1 leaves F 2, noiseless Rg leaves F 3} -body {
    set summary [noise::summary $summary_text]
    set sums [noise::groups [noise::devices $summary] $core_groups]
    set result [noise::breakdown $summary $sums 50.0]
    list [near [dict get $result m1 step_db] [expr {10 * log10(2)}] 1e-6] \
         [near [dict get $result lg step_db] [expr {10 * log10(4.0 / 3)}] 1e-6]
} -result {1 1}

test breakdown-resistance {a zero source resistance is an error} -body {
    set summary [noise::summary $summary_text]
    noise::breakdown $summary {m1 1e-18} 0
} -returnCodes error -match glob -result {*out of range*}

# ---- core devices by net --------------------------------------------------

# An extracted core: devices renumbered, drain and source of some fingers
# swapped, and other devices on the same nets in other roles.
set extracted {
.subckt lna_core g src out vcas vbias nmb rin_p rin_n rout_p rout_n rtail_p rtail_n rcas vdd vss
X0 d1 g src vss sg13_lv_nmos w=5u l=0.13u
X1 src g d1 vss sg13_lv_nmos w=5u l=0.13u
X2 out vcas d1 vss sg13_lv_nmos w=5u l=0.13u
X3 d1 vcas out vss sg13_lv_nmos w=5u l=0.13u
X4 vdd out vss rppd l=4.2u w=10u
X5 nmb vbias vss vss sg13_lv_nmos w=5u l=0.13u
X6 vcas vss cap_cmim w=52u l=52u
.ends
}

test core-extracted {fingers are found by their nets in either order} -body {
    set found [noise::core_patterns $extracted]
    list [dict get $found m1] [dict get $found m2] [dict get $found rl]
} -result {{*.xdut.xcore.x0.* *.xdut.xcore.x1.*} {*.xdut.xcore.x2.* *.xdut.xcore.x3.*} *.xdut.xcore.x4.*}

test core-schematic {schematic names are lowered as ngspice names them} -body {
    set text ".subckt lna_core g src out vcas vdd vss\nXM1_1 d1 g src vss sg13_lv_nmos w=25u\nXM2 out vcas d1 vss sg13_lv_nmos w=300u\nXRL vdd out vss rppd w=10u\n.ends"
    dict get [noise::core_patterns $text] m1
} -result {*.xdut.xcore.xm1_1.*}

test core-missing-kind {a core with no M2 is an error} -body {
    noise::core_patterns ".subckt lna_core g src out\nX0 d1 g src vss sg13_lv_nmos\nX4 vdd out vss rppd\n.ends"
} -returnCodes error -match glob -result {*no m2 device*}

test core-cascode-parts {the switched parts of M2 join M2, in either order, and the mode switches do not} -body {
    set text ".subckt lna_core g src out vcas vdd vss\nX7 out steer_out d1 vss sg13_lv_nmos\nX8 d1 steer_vdd dump vss sg13_lv_nmos\nX9 steer_out gain_hi vcas vss sg13_lv_nmos\nX0 d1 g src vss sg13_lv_nmos\nX4 vdd out vss rppd\nX5 vdd dump vss rppd\n.ends"
    set found [noise::core_patterns $text]
    list [dict get $found m2] [dict get $found rl]
} -result {{*.xdut.xcore.x7.* *.xdut.xcore.x8.*} *.xdut.xcore.x4.*}

test core-missing-cell {a netlist without lna_core is an error} -body {
    noise::core_patterns ".subckt band_switch g src band vss\n.ends"
} -returnCodes error -match glob -result {*no lna_core subcircuit*}

# ---- resistor thermal noise ------------------------------------------------

test thermal-exact {10 kohm at 300 K with 4kTR of noise is 1} -body {
    set density [expr {sqrt(4 * 1.380649e-23 * 300 * 1e4)}]
    near [noise::thermal_ratio $density [expr {$density / 1e4}] 300] 1.0 1e-9
} -result 1

test thermal-half {half the noise power is 0.5} -body {
    set density [expr {sqrt(2 * 1.380649e-23 * 300 * 1e4)}]
    near [noise::thermal_ratio $density [expr {$density / 1e4}] 300] 0.5 1e-9
} -result 1

test thermal-garbled {a garbled density is an error} -body {
    noise::thermal_ratio nan 1e-12 300
} -returnCodes error -match glob -result {*out of range*}

cleanupTests
