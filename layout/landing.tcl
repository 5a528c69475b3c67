# ----------------------------------------------------------------------------
# landing.tcl         Free via stacks above a block's pins
# ----------------------------------------------------------------------------
# Sourced by the assembly script. Shapes are dicts of layer name to lists of
# rectangles {x1 y1 x2 y2} in um, in the block's own coordinates.
#
# A pin is reached by a stack of small pads up to Metal5, a Metal5 jog to a
# spot where TopMetal1 is free, and there a TopMetal1 pad under the strap's
# TopMetal2. A pin on TopMetal1 takes its strap's via directly.

package require Tcl 8.6

namespace eval landing {
    variable order {metal1 metal2 metal3 metal4 metal5 metal6 metal7}

    # Pad side and the space kept around it, layer by layer
    variable pad   {metal2 0.6 metal3 0.6 metal4 0.6 metal5 1.0 metal6 2.2 metal7 2.2}
    variable space {metal2 0.3 metal3 0.3 metal4 0.3 metal5 0.3 metal6 1.7 metal7 2.1}

    # Least distance between two straps on TopMetal2, centre to centre
    variable pitch 4.6

    # Longest Metal5 jog, and its step
    variable jog  24.0
    variable step 0.5
}

proc landing::above {layer} {
    variable order
    set index [lsearch -exact $order $layer]
    if {$index < 0 || $index >= [llength $order] - 1} {
        error "landing: no layer above '$layer'"
    }
    lrange $order [expr {$index + 1}] end
}

# Layers of the small pads, from above the pin's up to Metal5
proc landing::lower {layer} {
    if {$layer in {metal6 metal7}} { return {} }
    set layers {}
    foreach upper [above $layer] {
        if {$upper in {metal6 metal7}} { break }
        lappend layers $upper
    }
    return $layers
}

proc landing::overlaps {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}

proc landing::grow {rectangle distance} {
    lassign $rectangle x1 y1 x2 y2
    list [expr {$x1 - $distance}] [expr {$y1 - $distance}] \
         [expr {$x2 + $distance}] [expr {$y2 + $distance}]
}

proc landing::square {x y side} {
    set half [expr {$side / 2.0}]
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# No shape of the layer within its space of the rectangle, leaving out
# those given as the pin's own
proc landing::free {near layer rectangle {own {}}} {
    variable space
    set keep [grow $rectangle [dict get $space $layer]]
    foreach shape [dict get $near $layer] {
        if {$shape in $own} { continue }
        if {[overlaps $keep $shape]} { return 0 }
    }
    return 1
}

# The small pads above the pin at (x, y) clear every shape
proc landing::clear {near layer x y} {
    variable pad
    foreach upper [lower $layer] {
        if {![free $near $upper [square $x $y [dict get $pad $upper]]]} { return 0 }
    }
    return 1
}

proc landing::apart {x taken} {
    variable pitch
    foreach other $taken {
        if {abs($other - $x) < $pitch} { return 0 }
    }
    return 1
}

# The top of the stack: the pin's spot itself, or the end of a straight or
# L-shaped Metal5 jog, where a TopMetal1 pad is free and the strap keeps the
# pitch. An L's corner lies at the pin's x and the top's y.
proc landing::top {near layer x y taken own} {
    variable pad
    variable jog
    variable step
    set wide [dict get $pad metal6]
    set line [dict get $pad metal5]
    if {$layer eq "metal6"} {
        return [expr {[apart $x $taken] ? [list $x $y] : ""}]
    }
    # Straight up or down, keeping the pin's x
    if {[apart $x $taken]} {
        set shifts [list 0.0]
        for {set length $step} {$length <= $jog + 1e-9} {set length [expr {$length + $step}]} {
            lappend shifts $length -$length
        }
        foreach rise $shifts {
            set ty [expr {$y + $rise}]
            if {![free $near metal6 [square $x $ty $wide]]} { continue }
            if {![free $near metal5 [lindex [legs $x $y $x $ty] 0] $own]} { continue }
            return [list $x $ty]
        }
    }

    # An L of Metal5, first away from the pin's row and then along it, the
    # shortest first
    foreach shift [shifts $step $jog] {
        lassign $shift rise run
        set tx [expr {$x + $run}]
        set ty [expr {$y + $rise}]
        if {![apart $tx $taken]} { continue }
        if {![free $near metal6 [square $tx $ty $wide]]} { continue }
        lassign [legs $x $y $tx $ty] leg arm
        if {![free $near metal5 $leg $own] || ![free $near metal5 $arm $own]} { continue }
        return [list $tx $ty]
    }
    return ""
}

# Rise and run of every L, by their sum
proc landing::shifts {step jog} {
    variable shifts
    if {[info exists shifts($step,$jog)]} { return $shifts($step,$jog) }
    set lengths {}
    for {set length $step} {$length <= $jog + 1e-9} {set length [expr {$length + $step}]} {
        lappend lengths $length -$length
    }
    set ranked {}
    foreach run $lengths {
        lappend ranked [list [expr {abs($run)}] 0.0 $run]
        foreach rise $lengths {
            lappend ranked [list [expr {abs($rise) + abs($run)}] $rise $run]
        }
    }
    set shifts($step,$jog) [lmap item [lsort -real -index 0 $ranked] {lrange $item 1 2}]
}

# The stack nearest the pin's label that clears the block and keeps its strap
# at the pitch from those already taken. Where no spot on the pin serves, a
# stub on the pin's own layer leaves one of its edges. Returns the stack's x
# and y, the stub's rectangle, and the x and y of the stack's top.
proc landing::find {shapes layer rectangle label taken {step 0.25}} {
    variable jog
    lassign $rectangle x1 y1 x2 y2
    lassign $label lx ly
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "landing: empty pin rectangle '$rectangle'"
    }

    # Only the shapes near the pin are searched.
    set window [grow $rectangle [expr {$jog + 12.0}]]
    set near [dict create]
    foreach name [concat [list $layer] [above $layer]] {
        set kept {}
        if {[dict exists $shapes $name]} {
            foreach shape [dict get $shapes $name] {
                if {[overlaps $window $shape]} { lappend kept $shape }
            }
        }
        dict set near $name $kept
    }
    set own [expr {$layer eq "metal5" ? [list $rectangle] : {}}]

    # Spots on the pin, a via keeping 0.15 um of the pin around it
    set margin 0.15
    set step [expr {max($step, max($x2 - $x1, $y2 - $y1) / 200.0)}]
    set candidates {}
    foreach x [along $x1 $x2 $margin $step] {
        foreach y [along $y1 $y2 $margin $step] {
            lappend candidates [list [expr {hypot($x - $lx, $y - $ly)}] $x $y]
        }
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        lassign $candidate distance x y
        if {![clear $near $layer $x $y]} { continue }
        set top [top $near $layer $x $y $taken $own]
        if {$top ne ""} {
            return [list $x $y {} {*}$top]
        }
    }
    if {$layer eq "metal6"} {
        error "landing: no strap keeps the pitch on the metal6 pin at $rectangle"
    }

    # Stubs of 2 to 10 um from each edge, the shortest first
    set half 0.3
    set others {}
    foreach shape [dict get $near $layer] {
        if {![overlaps $shape $rectangle]} { lappend others $shape }
    }
    dict set beside $layer $others
    for {set length 2.0} {$length <= 10.0} {set length [expr {$length + 1.0}]} {
        set candidates {}
        foreach x [along $x1 $x2 $half $step] {
            lappend candidates [list $x [expr {$y1 - $length}] $x $y1] [list $x [expr {$y2 + $length}] $x $y2]
        }
        foreach y [along $y1 $y2 $half $step] {
            lappend candidates [list [expr {$x1 - $length}] $y $x1 $y] [list [expr {$x2 + $length}] $y $x2 $y]
        }
        set ranked {}
        foreach candidate $candidates {
            lassign $candidate x y
            lappend ranked [list [expr {hypot($x - $lx, $y - $ly)}] {*}$candidate]
        }
        foreach candidate [lsort -real -index 0 $ranked] {
            lassign $candidate distance x y ex ey
            set stub [list [expr {min($x, $ex) - $half}] [expr {min($y, $ey) - $half}] \
                          [expr {max($x, $ex) + $half}] [expr {max($y, $ey) + $half}]]
            if {![free $beside $layer $stub] || ![clear $near $layer $x $y]} { continue }
            set top [top $near $layer $x $y $taken $own]
            if {$top ne ""} {
                return [list $x $y $stub {*}$top]
            }
        }
    }
    error "landing: no clear stack on the $layer pin at $rectangle"
}

# Points along an edge, kept a margin inside its ends
proc landing::along {low high margin step} {
    if {$high - $low < 2.0 * $margin} {
        return [list [expr {($low + $high) / 2.0}]]
    }
    set points {}
    for {set value [expr {$low + $margin}]} {$value <= $high - $margin + 1e-9} {set value [expr {$value + $step}]} {
        lappend points $value
    }
    return $points
}

# The Metal5 of a jog from (x, y) to (tx, ty): one leg, or two that meet at
# the pin's x and the top's y
proc landing::legs {x y tx ty} {
    variable pad
    set line [expr {[dict get $pad metal5] / 2.0}]
    set corner [list $x $ty]
    if {$x == $tx || $y == $ty} { set corner [list $tx $ty] }
    lassign $corner cx cy
    list [list [expr {min($x, $cx) - $line}] [expr {min($y, $cy) - $line}] \
               [expr {max($x, $cx) + $line}] [expr {max($y, $cy) + $line}]] \
         [list [expr {min($cx, $tx) - $line}] [expr {min($cy, $ty) - $line}] \
               [expr {max($cx, $tx) + $line}] [expr {max($cy, $ty) + $line}]]
}

# Shapes that a finished stack adds, for the stacks found after it
proc landing::shapes_of {layer x y tx ty stub} {
    variable pad
    set added [dict create]
    if {$stub ne ""} { dict lappend added $layer $stub }
    foreach upper [lower $layer] {
        dict lappend added $upper [square $x $y [dict get $pad $upper]]
    }
    if {$layer ne "metal6"} {
        dict lappend added metal5 {*}[legs $x $y $tx $ty]
        dict lappend added metal6 [square $tx $ty [dict get $pad metal6]]
    }
    return $added
}

# The rectangle of the layer that holds a point, the largest if several do
proc landing::holder {rectangles x y} {
    set best ""
    set area 0.0
    foreach shape $rectangles {
        lassign $shape x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            set size [expr {($x2 - $x1) * ($y2 - $y1)}]
            if {$size > $area} { set best $shape; set area $size }
        }
    }
    if {$best eq ""} {
        error "landing: no shape under the label at $x $y"
    }
    return $best
}
