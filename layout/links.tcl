# ----------------------------------------------------------------------------
# links.tcl           Link resistance of a resistor string's chains
# ----------------------------------------------------------------------------

package require Tcl 8.6

set folder [file dirname [file normalize [info script]]]
source [file join $folder gds.tcl]
source [file join $folder region.tcl]

namespace eval links {
    # GDS layers of the kit's layer table
    variable layers {
        polyres   128/0
        via1      19/0
        metal2    10/0
        via2      29/0
        metal3    30/0
    }

    # Typical sheet resistance (ohm) and resistance of one cut, as the
    # kit's Magic extraction and parasitic tables give them
    variable sheet {metal2 0.088 metal3 0.088}
    variable cut   {via2 9.0}

    # Head vias lie within this distance of a body's end (um)
    variable head_um 0.5
}

# ---- conductors ------------------------------------------------------------

# Pieces of one layer's merged region, each {x0 y0 x1 y1}, with the
# contacts between touching ones as {first second x y}. The region's
# slabs are cut at every height where any shape starts or ends, so pieces
# of one width that sit on top of each other are joined again.
proc links::conductor {rectangles} {
    set slabs [region::combine $rectangles {} or]
    set raw {}
    set touches {}
    set previous {}
    foreach slab $slabs {
        lassign $slab bottom top intervals
        set current {}
        foreach {left right} $intervals {
            lappend current [llength $raw] $left $right
            lappend raw [list $left $bottom $right $top]
            set owner([expr {[llength $raw] - 1}]) [expr {[llength $raw] - 1}]
        }
        if {[llength $previous] && [lindex $previous 0] == $bottom} {
            foreach {below left right} [lindex $previous 1] {
                foreach {above x0 x1} $current {
                    if {$x0 == $left && $x1 == $right} {
                        set owner($above) [find owner $below]
                        continue
                    }
                    set low [expr {max($left, $x0)}]
                    set high [expr {min($right, $x1)}]
                    if {$high > $low} {
                        lappend touches [list $below $above [expr {($low + $high) / 2.0}] $bottom]
                    }
                }
            }
        }
        set previous [list $top $current]
    }

    set index_of [dict create]
    set pieces {}
    for {set item 0} {$item < [llength $raw]} {incr item} {
        set root [find owner $item]
        lassign [lindex $raw $item] x0 y0 x1 y1
        if {![dict exists $index_of $root]} {
            dict set index_of $root [llength $pieces]
            lappend pieces [list $x0 $y0 $x1 $y1]
        } else {
            set index [dict get $index_of $root]
            lassign [lindex $pieces $index] px0 py0 px1 py1
            lset pieces $index [list $px0 [expr {min($py0, $y0)}] $px1 [expr {max($py1, $y1)}]]
        }
    }
    set contacts {}
    foreach touch $touches {
        lassign $touch below above x y
        lappend contacts [list [dict get $index_of [find owner $below]] \
                               [dict get $index_of [find owner $above]] $x $y]
    }
    list $pieces $contacts
}

# Index of the largest piece that holds a point, or -1
proc links::piece_at {pieces x y} {
    set best -1
    set best_area -1.0
    set index 0
    foreach piece $pieces {
        lassign $piece x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            set area [expr {($x1 - $x0) * ($y1 - $y0)}]
            if {$area > $best_area} {
                set best $index
                set best_area $area
            }
        }
        incr index
    }
    return $best
}

# ---- network -----------------------------------------------------------------

proc links::find {parent node} {
    upvar $parent up
    while {$up($node) ne $node} {
        set up($node) $up($up($node))
        set node $up($node)
    }
    return $node
}

# Resistance between two nodes of a resistor list {a b ohm}: 1 A into
# first, second grounded, solved by Gaussian elimination
proc links::resistance {resistors first second} {
    set nodes [dict create $first 0]
    foreach item $resistors {
        foreach node [lrange $item 0 1] {
            if {$node ne $second && ![dict exists $nodes $node]} {
                dict set nodes $node [dict size $nodes]
            }
        }
    }
    set size [dict size $nodes]
    set matrix [lrepeat $size [lrepeat [expr {$size + 1}] 0.0]]
    foreach item $resistors {
        lassign $item a b ohm
        set g [expr {1.0 / $ohm}]
        set ia [expr {$a eq $second ? -1 : [dict get $nodes $a]}]
        set ib [expr {$b eq $second ? -1 : [dict get $nodes $b]}]
        foreach {i j} [list $ia $ib $ib $ia] {
            if {$i < 0} { continue }
            lset matrix $i $i [expr {[lindex $matrix $i $i] + $g}]
            if {$j >= 0} { lset matrix $i $j [expr {[lindex $matrix $i $j] - $g}] }
        }
    }
    lset matrix 0 $size 1.0
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {abs([lindex $matrix $i $k]) > abs([lindex $matrix $pivot $k])} { set pivot $i }
        }
        if {abs([lindex $matrix $pivot $k]) < 1e-12} {
            error "links: a link's network is singular"
        }
        set row [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $k]
        lset matrix $k $row
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $k} { continue }
            set factor [expr {[lindex $matrix $i $k] / [lindex $row $k]}]
            if {$factor == 0} { continue }
            set target [lindex $matrix $i]
            for {set j $k} {$j <= $size} {incr j} {
                lset target $j [expr {[lindex $target $j] - $factor * [lindex $row $j]}]
            }
            lset matrix $i $target
        }
    }
    expr {[lindex $matrix 0 $size] / [lindex $matrix 0 0]}
}

# ---- report ----------------------------------------------------------------

proc links::figure {name value} {
    variable prefix
    puts [format "%-28s = %.4f" $prefix$name $value]
}

proc links::main {arguments} {
    variable layers
    variable sheet
    variable cut
    variable head_um
    variable prefix ""

    set usage "usage: links.tcl LAYOUT.gds ?-step COUNT? ?-target COUNT? ?-segment OHM? ?-prefix TEXT?"
    if {![llength $arguments] || [llength $arguments] % 2 == 0} {
        error $usage
    }
    set step 16
    set target 15
    set segment_ohm 500.0
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -step    { set step $value }
            -target  { set target $value }
            -segment { set segment_ohm $value }
            -prefix  { set prefix $value }
            default  { error $usage }
        }
    }
    foreach value [list $step $target] {
        if {![string is integer -strict $value] || $value < 2} { error $usage }
    }
    if {![string is double -strict $segment_ohm] || $segment_ohm <= 0} { error $usage }

    lassign [gds::layers [lindex $arguments 0] [dict values $layers]] dbu shapes
    set shape {}
    dict for {name key} $layers {
        set um {}
        if {[dict exists $shapes $key]} {
            foreach rectangle [dict get $shapes $key] {
                lappend um [lmap value $rectangle {expr {$value * $dbu}}]
            }
        }
        dict set shape $name $um
    }
    foreach name {polyres metal2} {
        if {![llength [dict get $shape $name]]} {
            error "links: no [string totitle $name] in the layout"
        }
    }

    # pieces of each metal and the resistors within them; every piece
    # chains its contacts along its longer side
    set resistors {}
    foreach metal {metal2 metal3} {
        lassign [conductor [dict get $shape $metal]] pieces($metal) contacts
        set points [dict create]
        foreach contact $contacts {
            lassign $contact below above x y
            set node "$metal:$x:$y"
            dict lappend points $below [list $node $x $y]
            dict lappend points $above [list $node $x $y]
        }
        set points_of($metal) $points
    }

    # vias join Metal2 and Metal3 at each cut's centre
    foreach rectangle [dict get $shape via2] {
        lassign $rectangle x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        set low [piece_at $pieces(metal2) $x $y]
        set high [piece_at $pieces(metal3) $x $y]
        if {$low < 0 || $high < 0} {
            error "links: a Via2 cut at ($x, $y) um lacks Metal2 or Metal3"
        }
        dict lappend points_of(metal2) $low [list "via2:$x:$y:low" $x $y]
        dict lappend points_of(metal3) $high [list "via2:$x:$y:high" $x $y]
        lappend resistors [list "via2:$x:$y:low" "via2:$x:$y:high" [dict get $cut via2]]
    }

    # terminals at each body end, at the centre of its head's Via1 cuts;
    # the generator draws a body as one rectangle, which a merge would cut
    # where a longer neighbour goes on
    set bodies [lsort -unique [dict get $shape polyres]]
    set terminals {}
    set head_cut {}
    set index 0
    foreach body $bodies {
        lassign $body x0 y0 x1 y1
        foreach end {low high} {
            set ys {}
            foreach via [dict get $shape via1] {
                lassign $via vx0 vy0 vx1 vy1
                set vy [expr {($vy0 + $vy1) / 2.0}]
                set beyond [expr {$end eq "low" ? $y0 - $vy : $vy - $y1}]
                if {$vx0 >= $x0 && $vx1 <= $x1 && $beyond > 0 && $beyond < $head_um} {
                    lappend ys $vy
                    dict set head_cut $via 1
                }
            }
            if {![llength $ys]} {
                error "links: the $end end of the body at ([expr {($x0 + $x1) / 2.0}], $y0) um has no head"
            }
            set x [expr {($x0 + $x1) / 2.0}]
            set y [expr {[tcl::mathop::+ {*}$ys] / [llength $ys]}]
            set piece [piece_at $pieces(metal2) $x $y]
            if {$piece < 0} {
                error "links: the $end head of the body at ($x, $y0) um has no Metal2"
            }
            set node "body$index:$end"
            dict lappend points_of(metal2) $piece [list $node $x $y]
            dict set terminals $node $index
        }
        incr index
    }

    # Any other Via1 cut on a net leads to a device, which makes the net a
    # tap rather than a link.
    set foreign {}
    foreach via [dict get $shape via1] {
        if {[dict exists $head_cut $via]} { continue }
        lassign $via x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        set piece [piece_at $pieces(metal2) $x $y]
        if {$piece < 0} { continue }
        dict lappend points_of(metal2) $piece [list "via1:$x:$y" $x $y]
        lappend foreign "via1:$x:$y"
    }

    foreach metal {metal2 metal3} {
        set ohm_per_square [dict get $sheet $metal]
        dict for {piece points} $points_of($metal) {
            lassign [lindex $pieces($metal) $piece] x0 y0 x1 y1
            set width [expr {$x1 - $x0}]
            set height [expr {$y1 - $y0}]
            set axis [expr {$width >= $height ? 1 : 2}]
            set points [lsort -real -index $axis $points]
            foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
                set squares [expr {abs([lindex $b 1] - [lindex $a 1]) / $height
                                   + abs([lindex $b 2] - [lindex $a 2]) / $width}]
                lappend resistors [list [lindex $a 0] [lindex $b 0] \
                                       [expr {max($squares, 1e-6) * $ohm_per_square}]]
            }
        }
    }

    # nets, and the links among them: nets that join exactly two heads
    set tapped {}
    foreach item $resistors {
        foreach node [lrange $item 0 1] { set parent($node) $node }
    }
    foreach item $resistors {
        lassign $item a b
        set ra [find parent $a]
        set rb [find parent $b]
        if {$ra ne $rb} { set parent($ra) $rb }
    }
    set heads_of [dict create]
    dict for {node body} $terminals {
        if {![info exists parent($node)]} { continue }
        dict lappend heads_of [find parent $node] $node
    }
    foreach node $foreign {
        if {[info exists parent($node)]} { dict set tapped [find parent $node] 1 }
    }
    set nets [dict create]
    foreach item $resistors {
        dict lappend nets [find parent [lindex $item 0]] $item
    }

    # chains: bodies joined by links
    for {set body 0} {$body < [llength $bodies]} {incr body} { set chain($body) $body }
    set link_ohm [dict create]
    dict for {net heads} $heads_of {
        if {[llength $heads] != 2 || [dict exists $tapped $net]} { continue }
        lassign $heads first second
        set a [dict get $terminals $first]
        set b [dict get $terminals $second]
        if {$a == $b} { continue }
        set ohm [resistance [dict get $nets $net] $first $second]
        set ra [find chain $a]
        set rb [find chain $b]
        if {$ra ne $rb} { set chain($ra) $rb }
        dict lappend link_ohm $a $ohm
    }
    set members [dict create]
    for {set body 0} {$body < [llength $bodies]} {incr body} {
        dict lappend members [find chain $body] $body
    }

    foreach name {step target} count [list $step $target] {
        set found {}
        dict for {root list} $members {
            if {[llength $list] == $count} { lappend found $list }
        }
        if {[llength $found] != 1} {
            error "links: [llength $found] chains of $count segments, where the $name needs one ([lsort -integer [lmap {root list} $members {llength $list}]])"
        }
        set ohms {}
        foreach body [lindex $found 0] {
            if {[dict exists $link_ohm $body]} { lappend ohms {*}[dict get $link_ohm $body] }
        }
        if {[llength $ohms] != $count - 1} {
            error "links: the $name has [llength $ohms] links among $count segments"
        }
        set total($name) [tcl::mathop::+ {*}$ohms]
        figure ${name}_links [llength $ohms]
        figure ${name}_link_ohm $total($name)
        figure ${name}_link_max_ohm [tcl::mathfunc::max {*}$ohms]
    }

    # The links add to each chain's resistance, so the quotient of target
    # and step moves from that of their segment counts.
    set drawn [expr {($target * $segment_ohm + $total(target)) / ($step * $segment_ohm + $total(step))}]
    figure link_ratio_error_ppm [expr {($drawn * $step / double($target) - 1.0) * 1e6}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {links::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
