# ----------------------------------------------------------------------------
# rules.tcl           Substrate tie distance and wide-metal spacing
# ----------------------------------------------------------------------------

package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]
source [file join $folder gds.tcl]
source [file join $folder region.tcl]

namespace eval rules {
    # GDS layers of the kit's layer table
    variable layers {
        activ        1/0
        nsd_block    7/21
        psd          14/0
        nwell        31/0
        pwell_block  46/21
        digisub      60/0
        ind          27/0
        metal1       8/0
        metal2       10/0
        metal3       30/0
        metal4       50/0
        metal5       67/0
        topmetal2    134/0
    }

    # Wide-metal rules: layer, space, line wider than, run above (um)
    variable spacing {
        m1_e    metal1     0.22  0.3   1.0
        m1_f    metal1     0.6   10.0  10.0
        m2_e    metal2     0.24  0.39  1.0
        m2_f    metal2     0.6   10.0  10.0
        m3_e    metal3     0.24  0.39  1.0
        m3_f    metal3     0.6   10.0  10.0
        m4_e    metal4     0.24  0.39  1.0
        m4_f    metal4     0.6   10.0  10.0
        m5_e    metal5     0.24  0.39  1.0
        m5_f    metal5     0.6   10.0  10.0
        tm2_br  topmetal2  5.0   5.0   50.0
    }

    # Tie distance is bounded from above to within this (um)
    variable tolerance_um 0.001
}

# ---- substrate tie distance ------------------------------------------------

proc rules::nearest {x y ties} {
    set best 1e300
    foreach tie $ties {
        lassign $tie x0 y0 x1 y1
        set distance [expr {hypot(max($x0 - $x, 0, $x - $x1), max($y0 - $y, 0, $y - $y1))}]
        if {$distance < $best} {
            set best $distance
        }
    }
    return $best
}

# Largest distance from any point of the cells to the nearest tie, as
# {distance x y}. Branch and bound: the distance at a corner or centre is
# a lower bound, and the farthest corner from each tie gives an upper
# bound, since the distance to one rectangle is convex. A cell closes once
# its upper bound is within tolerance of the best lower bound, and the
# largest upper bound of a closed cell is returned, so the figure is never
# below the exact distance and at most tolerance above it.
proc rules::tie_distance {cells ties tolerance} {
    set lower -1.0
    set where {}
    set closed 0.0
    set stack {}
    foreach cell $cells {
        lappend stack [list $cell $ties]
    }
    while {[llength $stack]} {
        lassign [lindex $stack end] cell candidates
        set stack [lreplace $stack[set stack {}] end end]
        lassign $cell x0 y0 x1 y1
        set xm [expr {($x0 + $x1) / 2.0}]
        set ym [expr {($y0 + $y1) / 2.0}]

        foreach {x y} [list $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1 $xm $ym] {
            set distance [nearest $x $y $candidates]
            if {$distance > $lower} {
                set lower $distance
                set where [list $x $y]
            }
        }

        set upper 1e300
        foreach tie $candidates {
            lassign $tie a0 b0 a1 b1
            set dx [expr {max(abs($x0 - max($a0, min($x0, $a1))), abs($x1 - max($a0, min($x1, $a1))))}]
            set dy [expr {max(abs($y0 - max($b0, min($y0, $b1))), abs($y1 - max($b0, min($y1, $b1))))}]
            set far [expr {hypot($dx, $dy)}]
            if {$far < $upper} {
                set upper $far
            }
        }
        if {$upper <= $lower + $tolerance} {
            set closed [expr {max($closed, $upper)}]
            continue
        }

        # Only ties that can be nearest somewhere in the cell stay
        set kept {}
        foreach tie $candidates {
            lassign $tie a0 b0 a1 b1
            set gap [expr {hypot(max($a0 - $x1, 0, $x0 - $a1), max($b0 - $y1, 0, $y0 - $b1))}]
            if {$gap <= $upper} {
                lappend kept $tie
            }
        }
        if {$x1 - $x0 >= $y1 - $y0} {
            lappend stack [list [list $x0 $y0 $xm $y1] $kept] [list [list $xm $y0 $x1 $y1] $kept]
        } else {
            lappend stack [list [list $x0 $y0 $x1 $ym] $kept] [list [list $x0 $ym $x1 $y1] $kept]
        }
    }
    list [expr {max($lower, $closed)}] {*}$where
}

# ---- wide-metal spacing ----------------------------------------------------

# Smallest space minus required space between an edge of the wide part
# (where a square of the width threshold fits) and any facing metal edge
# whose parallel run exceeds run, as {pairs margin x y}. Gaps are not
# shielded by metal between the edges, so no pair the kit's check sees is
# missed.
proc rules::spacing_margin {metal space width run} {
    set partner {right left left right top bottom bottom top}
    set facing_edges {left {} right {} bottom {} top {}}
    foreach edge [region::edges [region::combine $metal {} or]] {
        dict lappend facing_edges [lindex $edge 0] $edge
    }
    set wide [region::edges [region::combine [region::opening $metal [expr {$width / 2.0}]] {} or]]

    set pairs 0
    set best {}
    foreach edge $wide {
        lassign $edge facing position low high
        set sign [expr {$facing in {right top} ? 1 : -1}]
        foreach other [dict get $facing_edges [dict get $partner $facing]] {
            lassign $other - across other_low other_high
            set gap [expr {$sign * ($across - $position)}]
            set overlap [expr {min($high, $other_high) - max($low, $other_low)}]
            if {$gap <= 0 || $overlap <= $run} {
                continue
            }
            incr pairs
            set margin [expr {$gap - $space}]
            if {![llength $best] || $margin < [lindex $best 0]} {
                set middle [expr {(min($high, $other_high) + max($low, $other_low)) / 2.0}]
                set centre [expr {($across + $position) / 2.0}]
                if {$facing in {left right}} {
                    set best [list $margin $centre $middle]
                } else {
                    set best [list $margin $middle $centre]
                }
            }
        }
    }
    list $pairs {*}$best
}

# ---- report ----------------------------------------------------------------

# Database units for a length in um, exact where the grid allows
proc rules::units {value dbu} {
    set count [expr {$value / $dbu}]
    if {abs($count - round($count)) < 1e-6} {
        return [expr {round($count)}]
    }
    return $count
}

proc rules::figure {name value} {
    variable prefix
    puts [format "%-20s = %.4f" $prefix$name $value]
}

proc rules::count {name value} {
    variable prefix
    puts [format "%-20s = %d" $prefix$name $value]
}

proc rules::main {arguments} {
    variable layers
    variable spacing
    variable tolerance_um
    variable prefix ""

    set usage "usage: rules.tcl LAYOUT.gds ?-top CELL? ?-prefix TEXT?"
    if {![llength $arguments] || [llength $arguments] % 2 == 0} {
        error $usage
    }
    set top ""
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -top    { set top $value }
            -prefix { set prefix $value }
            default { error $usage }
        }
    }
    lassign [gds::layers [lindex $arguments 0] [dict values $layers] $top] dbu shapes
    set shape {}
    dict for {name key} $layers {
        dict set shape $name [expr {[dict exists $shapes $key] ? [dict get $shapes $key] : {}}]
    }

    # N+ and ties as the kit's deck derives them
    if {![llength [dict get $shape activ]]} {
        error "rules: no Activ in the layout"
    }
    if {![llength [dict get $shape metal1]]} {
        error "rules: no Metal1 in the layout"
    }
    if {[llength [dict get $shape digisub]]} {
        error "rules: DigiSub is drawn, and its PWell gap is not handled"
    }
    set outside_pwell [concat [dict get $shape nwell] [dict get $shape pwell_block]]
    set nplus [region::rectangles [region::combine [dict get $shape activ] \
        [concat [dict get $shape psd] [dict get $shape nsd_block] $outside_pwell] not]]
    set pactive [region::rectangles [region::combine [dict get $shape activ] [dict get $shape psd] and]]
    set ties [region::rectangles [region::combine $pactive $outside_pwell not]]
    if {![llength $ties]} {
        error "rules: no substrate tie"
    }

    # A block of passives has no N+ for LU.b to hold; it prints the count alone
    count lub_nplus_rectangles [llength $nplus]
    if {[llength $nplus]} {
        lassign [tie_distance $nplus $ties [units $tolerance_um $dbu]] distance x y
        # Rounded up to 0.1 nm, so that the printed figure stays an upper bound
        figure lub_distance_um [expr {ceil($distance * $dbu * 1e4 - 1e-6) / 1e4}]
        figure lub_x_um [expr {$x * $dbu}]
        figure lub_y_um [expr {$y * $dbu}]
    }

    # Wide-metal spacing
    set topmetal2 [region::rectangles [region::combine [dict get $shape topmetal2] [dict get $shape ind] not]]
    dict set shape topmetal2 $topmetal2
    foreach {rule layer space width run} $spacing {
        lassign [spacing_margin [dict get $shape $layer] [units $space $dbu] \
            [units $width $dbu] [units $run $dbu]] pairs margin x y
        count ${rule}_pairs $pairs
        if {$pairs} {
            figure ${rule}_margin_um [expr {$margin * $dbu}]
            figure ${rule}_x_um [expr {$x * $dbu}]
            figure ${rule}_y_um [expr {$y * $dbu}]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rules::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
