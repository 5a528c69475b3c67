# ----------------------------------------------------------------------------
# region.tcl          Boolean operations on Manhattan rectangle sets
# ----------------------------------------------------------------------------

package require Tcl 8.6

namespace eval region {}

# A region is kept as slabs {bottom top {x0 x1 x0 x1 ...}}: disjoint,
# ordered upwards, each holding merged intervals, with no two touching
# slabs alike. Rectangles are {x0 y0 x1 y1}.

# ---- intervals -------------------------------------------------------------

proc region::merge {intervals} {
    set merged {}
    foreach pair [lsort -real -index 0 $intervals] {
        lassign $pair left right
        if {$right <= $left} {
            continue
        }
        if {[llength $merged] && $left <= [lindex $merged end]} {
            lset merged end [expr {max($right, [lindex $merged end])}]
        } else {
            lappend merged $left $right
        }
    }
    return $merged
}

# Op is and, or or not (first minus second) on two merged interval lists
proc region::apply {first second op} {
    set cuts [lsort -real -unique [concat $first $second]]
    set result {}
    set i 0
    set j 0
    foreach left [lrange $cuts 0 end-1] right [lrange $cuts 1 end] {
        while {$i < [llength $first] && [lindex $first [expr {$i + 1}]] <= $left} { incr i 2 }
        while {$j < [llength $second] && [lindex $second [expr {$j + 1}]] <= $left} { incr j 2 }
        set inside_first [expr {$i < [llength $first] && [lindex $first $i] <= $left}]
        set inside_second [expr {$j < [llength $second] && [lindex $second $j] <= $left}]
        switch -- $op {
            and { set inside [expr {$inside_first && $inside_second}] }
            or  { set inside [expr {$inside_first || $inside_second}] }
            not { set inside [expr {$inside_first && !$inside_second}] }
        }
        if {!$inside} {
            continue
        }
        if {[llength $result] && [lindex $result end] == $left} {
            lset result end $right
        } else {
            lappend result $left $right
        }
    }
    return $result
}

# ---- regions ---------------------------------------------------------------

# Slabs of first op second, both given as rectangle lists
proc region::combine {first second op} {
    set heights {}
    set events {}
    foreach side {0 1} rectangles [list $first $second] {
        foreach rectangle $rectangles {
            lassign $rectangle x0 y0 x1 y1
            if {$x1 > $x0 && $y1 > $y0} {
                lappend heights $y0 $y1
                lappend events [list $y0 $side $x0 $x1 $y1]
            }
        }
    }
    set heights [lsort -real -unique $heights]
    set events [lsort -real -index 0 $events]
    set next 0
    set active {}
    set slabs {}
    foreach bottom [lrange $heights 0 end-1] top [lrange $heights 1 end] {
        set kept {}
        foreach item $active {
            if {[lindex $item 4] > $bottom} {
                lappend kept $item
            }
        }
        set active $kept
        while {$next < [llength $events] && [lindex $events $next 0] <= $bottom} {
            lappend active [lindex $events $next]
            incr next
        }
        set lists {{} {}}
        foreach item $active {
            lassign $item y0 side x0 x1
            lset lists $side [linsert [lindex $lists $side] end [list $x0 $x1]]
        }
        set intervals [apply [merge [lindex $lists 0]] [merge [lindex $lists 1]] $op]
        if {![llength $intervals]} {
            continue
        }
        if {[llength $slabs] && [lindex $slabs end 1] == $bottom
                && [lindex $slabs end 2] eq $intervals} {
            lset slabs end 1 $top
        } else {
            lappend slabs [list $bottom $top $intervals]
        }
    }
    return $slabs
}

proc region::rectangles {slabs} {
    set rectangles {}
    foreach slab $slabs {
        lassign $slab bottom top intervals
        foreach {left right} $intervals {
            lappend rectangles [list $left $bottom $right $top]
        }
    }
    return $rectangles
}

proc region::grow {rectangles distance} {
    set grown {}
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        lappend grown [list [expr {$x0 - $distance}] [expr {$y0 - $distance}] \
                            [expr {$x1 + $distance}] [expr {$y1 + $distance}]]
    }
    return $grown
}

proc region::bounds {rectangles} {
    set box {}
    foreach rectangle $rectangles {
        if {![llength $box]} {
            set box $rectangle
            continue
        }
        lassign $box x0 y0 x1 y1
        lassign $rectangle a0 b0 a1 b1
        set box [list [expr {min($x0, $a0)}] [expr {min($y0, $b0)}] \
                      [expr {max($x1, $a1)}] [expr {max($y1, $b1)}]]
    }
    return $box
}

proc region::transpose {rectangles} {
    set turned {}
    foreach rectangle $rectangles {
        lassign $rectangle x0 y0 x1 y1
        lappend turned [list $y0 $x0 $y1 $x1]
    }
    return $turned
}

# Shrinks every horizontal cross-section by half at both ends
proc region::shrink {rectangles half} {
    set shrunk {}
    foreach slab [combine $rectangles {} or] {
        lassign $slab bottom top intervals
        foreach {left right} $intervals {
            if {$right - $left > 2 * $half} {
                lappend shrunk [list [expr {$left + $half}] $bottom [expr {$right - $half}] $top]
            }
        }
    }
    return $shrunk
}

# Parts of the region where a square of side 2 half fits, as in the kit's
# sizing down and up again. The square erodes as a horizontal and then a
# vertical segment. A line exactly 2 half wide drops out.
proc region::opening {rectangles half} {
    set core [transpose [shrink [transpose [shrink $rectangles $half]] $half]]
    rectangles [combine [grow $core $half] $rectangles and]
}

# ---- edges -----------------------------------------------------------------

# Boundary edges {facing position low high}, facing left right bottom or
# top as the outward normal, each merged to its full length
proc region::edges {slabs} {
    set edges {}
    set vertical {}
    set previous {}
    foreach slab $slabs {
        lassign $slab bottom top intervals
        foreach {left right} $intervals {
            lappend vertical [list left $left $bottom $top] [list right $right $bottom $top]
        }
        set below {}
        if {[llength $previous] && [lindex $previous 1] == $bottom} {
            set below [lindex $previous 2]
        }
        foreach {left right} [apply $intervals $below not] {
            lappend edges [list bottom $bottom $left $right]
        }
        foreach {left right} [apply $below $intervals not] {
            lappend edges [list top $bottom $left $right]
        }
        if {[llength $previous] && [lindex $previous 1] != $bottom} {
            foreach {left right} [lindex $previous 2] {
                lappend edges [list top [lindex $previous 1] $left $right]
            }
        }
        set previous $slab
    }
    if {[llength $previous]} {
        foreach {left right} [lindex $previous 2] {
            lappend edges [list top [lindex $previous 1] $left $right]
        }
    }

    set current {}
    foreach edge [lsort -index 0 [lsort -real -index 1 [lsort -real -index 2 $vertical]]] {
        lassign $edge facing position low high
        if {[llength $current] && [lindex $current 0] eq $facing
                && [lindex $current 1] == $position && [lindex $current 3] == $low} {
            lset current 3 $high
            continue
        }
        if {[llength $current]} {
            lappend edges $current
        }
        set current $edge
    }
    if {[llength $current]} {
        lappend edges $current
    }
    return $edges
}
