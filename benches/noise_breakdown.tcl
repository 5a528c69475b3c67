# ----------------------------------------------------------------------------
# noise_breakdown.tcl Noise contributions at both band centres
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] powerup.tcl]
source [file join $powerup_root meas noise.tcl]

# ---- contributors ------------------------------------------------------------

# Glob patterns on ngspice's noise names. The drawn core's devices are
# renumbered in its extracted netlist, so M1, M2 and R_L are found there by
# the nets on their terminals. input_bias is drawn too, and Rbias is its only
# noisy device. Everything else, such as the bias network, Cdc and the
# supply, is the rest.
set contributors {
    lg     {r.xpackage.rg}
    ls     {r.xpackage.rs}
    switch {*.xdut.xband.*}
    rbias  {n.xdut.xinput.*}
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ---- calibration -------------------------------------------------------------

set setup [powerup::corner]
set folder [dict get $setup folder]
set handle [open [dict get $setup netlist]]
set netlist_text [read $handle]
close $handle
set contributors [list {*}[noise::core_patterns $netlist_text] {*}$contributors]
set files [powerup::transient $setup calibration 0]
set code [dict get [powerup::calibration $setup $files] cal_code]
report cal_code $code

# ---- breakdown at each band centre -------------------------------------------

# One point at the centre, with a summary of every device's contribution.
set deck [dict merge $setup [dict create dut [powerup::held $setup $code]]]
foreach band {1g9 2g4} {
    lassign [rfss::band_of $band] centre low high band_pin
    set text [join [list [rfss::frame $deck $centre $band_pin] [rfss::emf_source] \
        ".control" \
        "set num_threads=1" \
        "noise v(rf_out) vemf lin 1 $centre $centre 1" \
        "setplot noise1" \
        "print all" \
        ".endc" ".end"] \n]
    set summary [noise::summary [rfss::run $folder noise_summary_$band $text]]
    set sums [noise::groups [noise::devices $summary] $contributors]
    set result [noise::breakdown $summary $sums 50.0]

    report nf_${band}_db [dict get $result nf_db]
    report source_${band}_pct [dict get $result source_pct]
    foreach group [dict keys $sums] {
        report ${group}_${band}_pct     [dict get $result $group pct]
        report ${group}_${band}_step_db [dict get $result $group step_db]
    }
}

# ---- rppd thermal noise ------------------------------------------------------

# An rppd resistor of Rbias's size, driven by a current source. Its output
# noise against 4kTR at the corner temperature shows that the OSDI model
# makes thermal noise in .noise.
set text [join [list \
    "* rppd thermal noise" \
    ".include [dict get $setup header]" \
    "iin 0 a dc 0 ac 1" \
    "xresistor a 0 0 rppd w=0.5e-6 l=20e-6 m=1 b=0" \
    ".control" \
    "set num_threads=1" \
    "noise v(a) iin lin 1 1.89e9 1.89e9" \
    "setplot noise1" \
    "print onoise_spectrum inoise_spectrum" \
    ".endc" ".end"] \n]
set output [rfss::run $folder rppd_noise $text]
set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]
report rppd_thermal_ratio [noise::thermal_ratio \
    [rfss::printed $output onoise_spectrum] [rfss::printed $output inoise_spectrum] $kelvin]

report cpu_s $rfss::cpu_seconds
