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

cleanupTests
