# ----------------------------------------------------------------------------
# meas_tone.test      Cases for the tone amplitude procedure
# ----------------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. meas tone.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Samples of offset + a1 cos(w1 t) + a2 sin(w2 t) on a grid whose step
# alternates between two lengths, as a simulator's does.
proc waveform {offset a1 f1 a2 f2 stop} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    set time 0.0
    set toggle 0
    while {$time <= $stop * 1.0000001} {
        lappend samples [list $time [expr {$offset + $a1 * cos(2*$pi*$f1*$time)
                                           + $a2 * sin(2*$pi*$f2*$time)}]]
        set time [expr {$time + ($toggle ? 3e-12 : 7e-12)}]
        set toggle [expr {!$toggle}]
    }
    return $samples
}

set samples [waveform 0.8 0.3 2.44e9 0.05 2.54e9 105e-9]

test amplitude-main {cosine tone of 0.3 V is read as 0.3 V} -body {
    near [tone::amplitude $samples 2.44e9 1e-9 101e-9] 0.3 0.3e-3
} -result 1

test amplitude-second {sine tone of 50 mV beside it is read as 50 mV} -body {
    near [tone::amplitude $samples 2.54e9 1e-9 101e-9] 0.05 0.3e-3
} -result 1

test amplitude-absent {a frequency that is absent reads near zero} -body {
    expr {[tone::amplitude $samples 2.64e9 1e-9 101e-9] < 1e-3}
} -result 1

test amplitude-offset {the DC offset does not leak into the tone} -body {
    set flat [waveform 0.8 0.0 2.44e9 0.0 2.54e9 105e-9]
    expr {[tone::amplitude $flat 2.44e9 1e-9 101e-9] < 1e-4}
} -result 1

test amplitude-short-data {a window past the data is an error} -body {
    tone::amplitude $samples 2.44e9 50e-9 200e-9
} -returnCodes error -match glob -result {*cover*}

test amplitude-backwards {time running backwards is an error} -body {
    tone::amplitude {{0 0} {2e-9 1} {1e-9 0}} 1e9 0 2e-9
} -returnCodes error -match glob -result {*backwards*}

test amplitude-garbled {a garbled sample is an error} -body {
    tone::amplitude {{0 0} {1e-9 x}} 1e9 0 1e-9
} -returnCodes error -match glob -result {*numeric*}

test amplitude-nan {a NaN sample is an error} -body {
    tone::amplitude {{0 0} {1e-9 NaN}} 1e9 0 1e-9
} -returnCodes error -match glob -result {*numeric*}

cleanupTests
