# ----------------------------------------------------------------------------
# noise_breakdown.tcl Noise contributions at both band centres
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] powerup.tcl]
source [file join $powerup_root meas noise.tcl]

# ---- contributors ------------------------------------------------------------

# Glob patterns on ngspice's noise names. The drawn core's devices are
# renumbered in its extracted netlist, so M1, M2 and R_L are found there by
# the nets on their terminals. Everything else, such as the bias network, Cdc
# and the supply, is the rest.
set contributors {
    lg     {r.xpackage.rg}
    ls     {r.xpackage.rs}
    switch {*.xdut.xband.*}
    rbias  {n.xdut.xinput.xrbias.*}
}

# Noise-name patterns of the core's devices, from the lna_core subcircuit of
# a netlist: M1 (d1, g, src), M2 (out, vcas, d1) and R_L (vdd, out), drain
# and source in either order. A kind with no device is an error.
proc core_patterns {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {![regexp -nocase {\.subckt\s+lna_core\s[^\n]*\n(.*?)\n\.ends} $text -> body]} {
        error "noise_breakdown: no lna_core subcircuit in $path"
    }
    set kinds {m1 {d1 g src} m2 {out vcas d1} rl {vdd out}}
    set found [dict create m1 {} m2 {} rl {}]
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set model [lsearch -regexp $words {^(sg13_|rppd|cap_)}]
        if {$model < 0} continue
        set name [string tolower [lindex $words 0]]
        set nets [lrange $words 1 [expr {$model - 1}]]
        dict for {kind terminals} $kinds {
            if {[llength $terminals] == 3} {
                set pair [list [lindex $nets 0] [lindex $nets 2]]
                set match [expr {[lindex $nets 1] eq [lindex $terminals 1]
                    && [lsort $pair] eq [lsort [list [lindex $terminals 0] [lindex $terminals 2]]]}]
            } else {
                set match [expr {[lindex $words $model] eq "rppd"
                    && [lsort [lrange $nets 0 1]] eq [lsort $terminals]}]
            }
            if {$match} {
                dict lappend found $kind "*.xdut.xcore.$name.*"
            }
        }
    }
    dict for {kind patterns} $found {
        if {![llength $patterns]} {
            error "noise_breakdown: no $kind device in the lna_core of $path"
        }
    }
    return $found
}

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
}

# ---- calibration -------------------------------------------------------------

set setup [powerup::corner]
set folder [dict get $setup folder]
set contributors [list {*}[core_patterns [dict get $setup netlist]] {*}$contributors]
set files [powerup::transient $setup calibration 0]
set code [dict get [powerup::calibration $setup $files] cal_code]
report cal_code $code

# ---- breakdown at each band centre -------------------------------------------

# One point at the centre, with a summary of every device's contribution.
set deck [dict merge $setup [dict create dut [powerup::held $setup $code]]]
foreach band {1g9 2g4} {
    lassign [dict get $rfss::bands $band] centre low high band_pin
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
