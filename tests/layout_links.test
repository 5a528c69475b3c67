# ----------------------------------------------------------------------------
# layout_links.test   Cases for the link resistance of the string
# ----------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
set output [file join $root build tests links]
file mkdir $output

package require tcltest
namespace import ::tcltest::*
source [file join $root tests cases gds_cases.tcl]
set script [file join $root layout links.tcl]
dict set cases::key polyres {128 0}
dict set cases::key via1    {19 0}
dict set cases::key via2    {29 0}
dict set cases::key metal3  {30 0}

# ---- layouts -----------------------------------------------------------------

# A 2 um segment at x, centred on y, with a head of two Via1 cuts under a
# Metal2 pad 0.37 um tall at each end, 2.04 um from its centre
proc segment {x y} {
    set items [list [list box polyres $x [expr {$y - 1.8}] [expr {$x + 2}] [expr {$y + 1.8}]]]
    foreach pad [list [expr {$y + 2.04}] [expr {$y - 2.04}]] {
        lappend items [list box metal2 [expr {$x + 0.07}] [expr {$pad - 0.185}] \
                           [expr {$x + 1.93}] [expr {$pad + 0.185}]]
        foreach cut {0.5 1.31} {
            lappend items [list box via1 [expr {$x + $cut}] [expr {$pad - 0.095}] \
                               [expr {$x + $cut + 0.19}] [expr {$pad + 0.095}]]
        }
    }
    return $items
}

# Link between the pads at centres xa and xb on height pad: a Metal2 bar
# as tall as the pads, 3.2 / 0.37 squares from centre to centre, or a
# Metal3 bar with one Via2 cut on each pad
proc link {kind xa xb pad} {
    if {$kind eq "m2"} {
        return [list [list box metal2 [expr {$xa - 0.93}] [expr {$pad - 0.185}] \
                          [expr {$xb + 0.93}] [expr {$pad + 0.185}]]]
    }
    set items [list [list box metal3 [expr {$xa - 0.1}] [expr {$pad - 0.185}] \
                         [expr {$xb + 0.1}] [expr {$pad + 0.185}]]]
    foreach x [list $xa $xb] {
        lappend items [list box via2 [expr {$x - 0.095}] [expr {$pad - 0.095}] \
                           [expr {$x + 0.095}] [expr {$pad + 0.095}]]
    }
    return $items
}

# A serpentine chain of segments 3.2 um apart on y, its links of the
# given kinds from the left, alternately on the upper and the lower pads
proc chain {y kinds} {
    set items [segment 0 $y]
    set index 0
    foreach kind $kinds {
        set xa [expr {$index * 3.2 + 1}]
        set xb [expr {$xa + 3.2}]
        set pad [expr {$index % 2 ? $y + 2.04 : $y - 2.04}]
        lappend items {*}[segment [expr {$xb - 1}] $y] {*}[link $kind $xa $xb $pad]
        incr index
    }
    return $items
}

namespace eval cases {
    # Step of three segments on two Metal2 links, target of two on one
    # Metal3 link
    dict set layouts links_target_heavy [solo [concat [chain 0 {m2 m2}] [chain 10 {m3}]]]

    # Step with a Metal3 and a Metal2 link in both orders, target on Metal2
    dict set layouts links_step_heavy [solo [concat [chain 0 {m3 m2}] [chain 10 {m2}]]]
    dict set layouts links_step_heavy_reversed [solo [concat [chain 0 {m2 m3}] [chain 10 {m2}]]]

    # The same with lone shapes far off whose edges cut across every pad
    # and bar, which must not change the answer
    dict set layouts links_cut [solo [concat [chain 0 {m2 m2}] [chain 10 {m3}] {
        {box metal2 50 -2.1 51 -2.0} {box metal2 50 2.0 51 2.1} {box metal3 50 11.99 51 12.02}
        {box metal3 50 12.05 51 12.1}
    }]]

    # A Via1 on the step's first link leads to a device, so it is a tap
    dict set layouts links_tapped [solo [concat [chain 0 {m2 m2}] [chain 10 {m3}] \
        {{box via1 2.5 -2.135 2.69 -1.945}}]]

    # The target without its link
    dict set layouts links_open [solo [concat [chain 0 {m2 m2}] [segment 0 10] [segment 3.2 10]]]

    dict set layouts links_no_body [solo {{box metal2 0 0 2 1}}]
}

# ---- helpers -----------------------------------------------------------------

proc check {name args} {
    global script output
    set path [cases::write [file join $output $name.gds] [dict get $cases::layouts $name]]
    exec [info nameofexecutable] $script $path -step 3 -target 2 {*}$args
}

proc figure {text name} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)$" $text -> value]} {
        error "no figure $name"
    }
    return $value
}

proc near {value expected {tolerance 0.002}} {
    expr {abs($value - $expected) <= $tolerance}
}

set bar [expr {0.088 * 3.2 / 0.37}]
set via_link [expr {18.0 + $bar}]

# ---- known answers -------------------------------------------------------------

test links-metal2 {two Metal2 bars of 8.65 squares make the step's 1.52 ohm} -body {
    set text [check links_target_heavy]
    list [figure $text step_links] [near [figure $text step_link_ohm] [expr {2 * $bar}]] \
         [near [figure $text step_link_max_ohm] $bar]
} -result {2.0000 1 1}

test links-via2 {a Metal3 link counts its two Via2 cuts at 9 ohm each and its bar} -body {
    set text [check links_target_heavy]
    list [figure $text target_links] [near [figure $text target_link_ohm] $via_link]
} -result {1.0000 1}

test links-cut {shapes elsewhere that cut the pieces leave the answers} -body {
    set text [check links_cut]
    list [near [figure $text step_link_ohm] [expr {2 * $bar}]] \
         [near [figure $text target_link_ohm] $via_link]
} -result {1 1}

test links-error-positive {a heavier target raises the ratio} -body {
    set text [check links_target_heavy]
    set expected [expr {((2 * 500 + $via_link) / (3 * 500 + 2 * $bar) * 1.5 - 1) * 1e6}]
    list [near [figure $text link_ratio_error_ppm] $expected 30] \
         [expr {[figure $text link_ratio_error_ppm] > 17000}]
} -result {1 1}

test links-error-negative {a heavier step lowers the ratio} -body {
    set text [check links_step_heavy]
    set expected [expr {((2 * 500 + $bar) / (3 * 500 + $bar + $via_link) * 1.5 - 1) * 1e6}]
    list [near [figure $text link_ratio_error_ppm] $expected 30] \
         [expr {[figure $text link_ratio_error_ppm] < -12000}]
} -result {1 1}

test links-segment {the error scales with the segment's resistance} -body {
    set half [figure [check links_target_heavy -segment 1000] link_ratio_error_ppm]
    set full [figure [check links_target_heavy] link_ratio_error_ppm]
    near [expr {$full / $half}] 2.0 0.02
} -result 1

test links-worst-first {the worst link is found first in the chain} -body {
    near [figure [check links_step_heavy] step_link_max_ohm] $via_link
} -result 1

test links-worst-last {the worst link is found last in the chain} -body {
    near [figure [check links_step_heavy_reversed] step_link_max_ohm] $via_link
} -result 1

test links-prefix {-prefix names every figure} -body {
    set text [check links_target_heavy -prefix cal_ref_]
    list [near [figure $text cal_ref_step_link_ohm] [expr {2 * $bar}]] [regexp -line {^step} $text]
} -result {1 0}

# ---- broken inputs ---------------------------------------------------------

test links-tapped {a link that reaches a device breaks the step} -body {
    check links_tapped
} -returnCodes error -match glob -result {*chains of 3 segments*}

test links-open {a target without its link fails} -body {
    check links_open
} -returnCodes error -match glob -result {*chains of 2 segments*}

test links-no-body {a layout without resistor bodies fails} -body {
    check links_no_body
} -returnCodes error -match glob -result {*no Polyres*}

test links-missing {a missing file fails} -body {
    exec [info nameofexecutable] $script [file join $output absent.gds]
} -returnCodes error -match glob -result {*cannot read*}

test links-bad-count {a step count that is no integer fails} -body {
    check links_target_heavy -step three
} -returnCodes error -match glob -result {*usage*}

cleanupTests
