# ----------------------------------------------------------------------------
# noise.tcl           Noise contributions from an ngspice noise summary
# ----------------------------------------------------------------------------

package require Tcl 8.6
source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval noise {}

# ---- summary ---------------------------------------------------------------

# Reads the lines "onoise_NAME = value" and "inoise_spectrum = value" that
# "print all" writes for one point of a .noise summary. Returns a dict of
# input (inoise_spectrum), output (onoise_spectrum) and densities, a dict of
# every other NAME and its output density. Names may hold spaces, since the
# OSDI devices name their noise sources in words.
proc noise::summary {text} {
    set densities [dict create]
    set input  ""
    set output ""
    foreach line [split $text \n] {
        if {![regexp {^(inoise|onoise)_(.+?)\s+=\s+(.*)$} [string trimright $line] -> kind name value]} {
            continue
        }
        if {![rf::finite $value]} {
            error "noise: '$line' holds no number"
        }
        if {$kind eq "inoise"} {
            if {$name eq "spectrum"} {
                set input $value
            }
        } elseif {$name eq "spectrum"} {
            set output $value
        } else {
            dict set densities $name $value
        }
    }
    if {$input eq "" || $output eq "" || ![dict size $densities]} {
        error "noise: the summary lacks inoise_spectrum, onoise_spectrum or its contributions"
    }
    dict create input $input output $output densities $densities
}

# ---- devices ---------------------------------------------------------------

# Output noise power of each device, from its total. A name that extends
# another by "_" and a suffix is one of that device's own sources, and is
# left out so that nothing counts twice. The devices' powers must add up to
# the output spectrum.
proc noise::devices {summary} {
    set densities [dict get $summary densities]
    set powers [dict create]
    dict for {name density} $densities {
        set source 0
        set start 0
        while {[set index [string first _ $name $start]] > 0} {
            if {[dict exists $densities [string range $name 0 [expr {$index - 1}]]]} {
                set source 1
                break
            }
            set start [expr {$index + 1}]
        }
        if {!$source} {
            dict set powers $name [expr {$density ** 2}]
        }
    }
    set total [tcl::mathop::+ {*}[dict values $powers]]
    set output [expr {[dict get $summary output] ** 2}]
    if {abs($total - $output) > 0.01 * $output} {
        error "noise: the devices add up to $total V^2/Hz, the output spectrum is $output V^2/Hz"
    }
    return $powers
}

# ---- core devices --------------------------------------------------------

# Noise-name patterns of the core's devices, from the lna_core subcircuit of
# a netlist's text: M1 (d1, g, src), M2 in its three parts (out, vcas, d1;
# out, steer_out, d1; dump, steer_vdd, d1) and R_L (vdd, out), drain and
# source in either order. A kind with no device is an error.
proc noise::core_patterns {text} {
    if {![regexp -nocase {\.subckt\s+lna_core\s[^\n]*\n(.*?)\n\.ends} $text -> body]} {
        error "noise: no lna_core subcircuit in the netlist"
    }
    set kinds {m1 {{d1 g src}} m2 {{out vcas d1} {out steer_out d1} {dump steer_vdd d1}}
               rl {{vdd out}}}
    set found [dict create m1 {} m2 {} rl {}]
    foreach line [split $body \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $words 0]]} continue
        set model [lsearch -regexp $words {^(sg13_|rppd|cap_)}]
        if {$model < 0} continue
        set name [string tolower [lindex $words 0]]
        set nets [lrange $words 1 [expr {$model - 1}]]
        dict for {kind choices} $kinds {
            set match 0
            foreach terminals $choices {
                if {[llength $terminals] == 3} {
                    set pair [list [lindex $nets 0] [lindex $nets 2]]
                    set match [expr {$match || ([lindex $nets 1] eq [lindex $terminals 1]
                        && [lsort $pair] eq [lsort [list [lindex $terminals 0] [lindex $terminals 2]]])}]
                } else {
                    set match [expr {$match || ([lindex $words $model] eq "rppd"
                        && [lsort [lrange $nets 0 1]] eq [lsort $terminals])}]
                }
            }
            if {$match} {
                dict lappend found $kind "*.xdut.xcore.$name.*"
            }
        }
    }
    dict for {kind patterns} $found {
        if {![llength $patterns]} {
            error "noise: no $kind device in the netlist's lna_core"
        }
    }
    return $found
}

# ---- groups ----------------------------------------------------------------

# Adds the devices' powers into named groups. Each group is a list of glob
# patterns, and a device joins the first group that one of them matches.
# Whatever matches no group is "rest". A group that matches no device is an
# error, so that a renamed device is not read as a noiseless one.
proc noise::groups {powers groups} {
    set sums [dict create]
    foreach {group patterns} $groups {
        dict set sums $group 0.0
    }
    dict set sums rest 0.0
    set matched [dict create]
    dict for {name power} $powers {
        set target rest
        foreach {group patterns} $groups {
            foreach pattern $patterns {
                if {[string match -nocase $pattern $name]} {
                    set target $group
                    break
                }
            }
            if {$target ne "rest"} break
        }
        dict set sums $target [expr {[dict get $sums $target] + $power}]
        dict set matched $target 1
    }
    foreach {group patterns} $groups {
        if {![dict exists $matched $group]} {
            error "noise: no device matches group $group ($patterns)"
        }
    }
    return $sums
}

# ---- breakdown -------------------------------------------------------------

# Shares of the output noise and noise figure steps of each group. The
# source resistance is noiseless in the deck, so its 290 K noise is added
# here through the gain from the EMF, output over input density. The share
# counts the source too. A group's step is how far the noise figure falls
# if that group alone were noiseless. Returns a dict of nf_db, source_pct
# and, for each group, a dict of pct and step_db.
proc noise::breakdown {summary sums resistance} {
    set input  [dict get $summary input]
    set output [dict get $summary output]
    if {$input <= 0 || $output <= 0 || $resistance <= 0} {
        error "noise: input $input, output $output or resistance $resistance out of range"
    }
    set source [expr {4.0 * $rf::boltzmann * $rf::t_ref * $resistance * ($output / $input) ** 2}]
    set devices [tcl::mathop::+ {*}[dict values $sums]]
    set total [expr {$source + $devices}]
    set factor [expr {$total / $source}]
    set result [dict create \
        nf_db      [expr {10.0 * log10($factor)}] \
        source_pct [expr {100.0 * $source / $total}]]
    dict for {group power} $sums {
        dict set result $group [dict create \
            pct     [expr {100.0 * $power / $total}] \
            step_db [expr {10.0 * log10($factor) - 10.0 * log10($factor - $power / $source)}]]
    }
    return $result
}

# Ratio of a resistor's noise to 4kTR: output and input densities of a
# current source across it, at temperature in kelvin. The gain is R, so the
# ratio is output * input / 4kT.
proc noise::thermal_ratio {output input kelvin} {
    if {![rf::finite $output] || ![rf::finite $input] || $input <= 0 || $kelvin <= 0} {
        error "noise: output $output, input $input or temperature $kelvin out of range"
    }
    expr {$output * $input / (4.0 * $rf::boltzmann * $kelvin)}
}
