# ----------------------------------------------------------------------------
# logic.tcl           SAR bench in Icarus, failed checks and unknown outputs
# ----------------------------------------------------------------------------

package require Tcl 8.6
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas logic.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# ---- run folder -------------------------------------------------------------

# The bench compiles and runs in the folder that signoff gives it, or else
# in the current one.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [pwd]
}
file mkdir $folder
cd $folder

# ---- compile and run ------------------------------------------------------------

set sources [list \
    [file join $root model ormeta_model.sv] \
    [file join $root rtl sar.sv] \
    [file join $root benches sar_tb.sv]]
foreach path $sources {
    if {![file readable $path]} {
        fail "$path is missing"
    }
}

if {[catch {exec iverilog -g2012 -I [file join $root model typical] -o sar_tb.vvp \
        {*}$sources 2>@1} message]} {
    fail "compilation failed: $message"
}

# vvp exits non-zero on the bench's time limit; its output is kept either way.
set status [catch {exec vvp -n sar_tb.vvp 2>@1} output]
set handle [open [file join $folder sar_tb.log] w]
puts $handle $output
close $handle
if {$status} {
    fail "simulation failed, see [file join $folder sar_tb.log]"
}

# ---- figures ------------------------------------------------------------------

if {[catch {logic::figures $output} result]} {
    puts stderr "$result, see [file join $folder sar_tb.log]"
    exit 1
}
set figures $result
dict for {name value} $figures {
    puts "$name = $value"
}
