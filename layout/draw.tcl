# ----------------------------------------------------------------------------
# draw.tcl            Drawing procedures shared by the block scripts
# ----------------------------------------------------------------------------
# Sourced by each block script inside Magic, after it sets top_cell. Rows
# of devices lie along x at y = 0; devices reach Metal2 tracks above and
# below the row through Metal3 stubs.

# ---- shapes -----------------------------------------------------------------
proc q {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
  box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
  paint $layer
}

# Vias are painted last, over all wiring, so that Magic keeps them as
# contacts rather than splitting them by later metal.
set via_list {}
proc via {layer x y {size 0.2}} {
  global via_list
  set half [expr {$size / 2.0}]
  lappend via_list [list $layer [expr {$x - $half}] [expr {$y - $half}] \
                      [expr {$x + $half}] [expr {$y + $half}]]
}

proc via_area {layer x1 y1 x2 y2} {
  global via_list
  lappend via_list [list $layer $x1 $y1 $x2 $y2]
}

proc paint_vias {} {
  global via_list
  foreach item $via_list {
    lassign $item layer x1 y1 x2 y2
    rect $layer $x1 $y1 $x2 $y2
  }
}

# ---- device cells -------------------------------------------------------------
set cells [dict create]
proc device_cell {kind args} {
  global cells top_cell
  set key "$kind $args"
  if {![dict exists $cells $key]} {
    dict set cells $key [magic::gencell_makecell sg13g2::$kind {*}$args]
    load $top_cell
  }
  return [dict get $cells $key]
}

proc place {cell name x y} {
  box values [q $x]um [q $y]um [q $x]um [q $y]um
  getcell $cell child 0 0
  identify $name
}

# ---- tracks -----------------------------------------------------------------
# stubs: {net x y_from side}, a Metal3 line from a device terminal to the
# net's track on that side
set stubs {}
proc stub {net x y side} {
  global stubs
  lappend stubs [list $net $x $y $side]
}

# Signal-path tracks keep a wider space to their neighbours, which holds
# their side-wall coupling down over the length of the row.
proc track_space {previous lane} {
  global rf_nets rf_gap track_gap
  foreach net [concat $previous $lane] {
    if {$net in $rf_nets} { return $rf_gap }
  }
  return $track_gap
}

# A terminal goes to its net's track on the side that net_side names, by
# default the side of the terminal.
proc net_side {net side} {
  global sides
  if {[info exists sides($net)]} { return $sides($net) }
  return $side
}

# Track centres and widths from top_order upwards of top_base and from
# bottom_order downwards of bottom_base, into track(net,side) and
# track_w(net,side); sets top_edge and bottom_edge. An entry of either
# order is a lane: nets that share one height side by side. net_width
# widens a net's track beyond the heavy width.
proc lay_tracks {bottom_base} {
  global top_order bottom_order top_base heavy_nets heavy_width track_width
  global track track_w top_edge bottom_edge net_width
  foreach side {top bottom} order [list $top_order $bottom_order] \
          base [list $top_base $bottom_base] sign {1 -1} {
    set y $base
    set previous ""
    foreach lane $order {
      if {$previous ne ""} { set y [expr {$y + $sign * [track_space $previous $lane]}] }
      set width $track_width
      foreach net $lane {
        if {$net in $heavy_nets} { set width [expr {max($width, $heavy_width)}] }
        if {[info exists net_width($net)]} { set width [expr {max($width, $net_width($net))}] }
      }
      foreach net $lane {
        set track($net,$side) [expr {$y + $sign * $width / 2.0}]
        set track_w($net,$side) $width
      }
      set y [expr {$y + $sign * $width}]
      set previous $lane
    }
    set ${side}_edge $y
  }
}

# Stubs onto their tracks, then each track from its first to its last
# stub. track_start and track_end stretch a track to a riser; label_at
# keeps the left end of each track for its port.
proc draw_tracks {} {
  global stubs top_order bottom_order track track_w track_start track_end label_at
  foreach item $stubs {
    lassign $item net x y side
    set ty $track($net,$side)
    lassign [stub_ends $net $y $side] y1 y2
    rect m3 [expr {$x - 0.1}] [expr {$y1 - 0.145}] [expr {$x + 0.1}] [expr {$y2 + 0.145}]
    via via2 $x $y
    via via2 $x $ty
    lappend reach($net,$side) $x
  }
  foreach side {top bottom} order [list $top_order $bottom_order] {
    foreach lane $order {
      set ends {}
      foreach net $lane {
        set xs {}
        if {[info exists reach($net,$side)]} { set xs $reach($net,$side) }
        if {[info exists track_end($net)]} { lappend xs $track_end($net) }
        if {[info exists track_start($net)]} { lappend xs $track_start($net) }
        lappend ends [list $net [expr {[tcl::mathfunc::min {*}$xs] - 1.0}] \
                          [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
      }
      set ends [lsort -real -index 1 $ends]
      foreach first [lrange $ends 0 end-1] second [lrange $ends 1 end] {
        if {[lindex $second 1] - [lindex $first 2] < 1.0} {
          error "[lindex $first 0] and [lindex $second 0] overlap in one lane"
        }
      }
    }
    foreach net [concat {*}$order] {
      set xs {}
      if {[info exists reach($net,$side)]} { set xs $reach($net,$side) }
      if {[info exists track_end($net)]} { lappend xs $track_end($net) }
      if {[info exists track_start($net)]} { lappend xs $track_start($net) }
      set left [expr {[tcl::mathfunc::min {*}$xs] - 1.0}]
      set right [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
      set half_width [expr {$track_w($net,$side) / 2.0}]
      set ty $track($net,$side)
      rect m2 $left [expr {$ty - $half_width}] $right [expr {$ty + $half_width}]
      set label_at($net) [list $left [expr {$ty - $half_width}] \
                              [expr {$left + 0.5}] [expr {$ty + $half_width}]]
    }
  }
}

# Left-edge packing: nets sorted by their leftmost stub go into the first
# lane whose last track ends short of them by at least gap.
proc pack_lanes {nets side gap} {
  global stubs
  foreach item $stubs {
    lassign $item net x y stub_side
    if {$stub_side ne $side || $net ni $nets} { continue }
    lappend reach($net) $x
  }
  set spans {}
  foreach net $nets {
    set left [expr {[tcl::mathfunc::min {*}$reach($net)] - 1.0}]
    set right [expr {[tcl::mathfunc::max {*}$reach($net)] + 0.5}]
    lappend spans [list $net $left $right]
  }
  set lanes {}
  set ends {}
  foreach span [lsort -real -index 1 $spans] {
    lassign $span net left right
    set placed 0
    for {set i 0} {$i < [llength $lanes]} {incr i} {
      if {[lindex $ends $i] + $gap <= $left} {
        lset lanes $i [concat [lindex $lanes $i] $net]
        lset ends $i $right
        set placed 1
        break
      }
    }
    if {!$placed} {
      lappend lanes [list $net]
      lappend ends $right
    }
  }
  return $lanes
}

# Metal3 stubs must not meet. A stub from y to its track spans that
# height; two that overlap in height keep 0.45 um apart, unless they are of
# one net and lie on one line.
proc stub_span {item} {
  lassign $item net x y side
  lassign [stub_ends $net $y $side] low high
  return [list $net $x [expr {$low - 0.145}] [expr {$high + 0.145}]]
}

# Lowest and highest point of a stub's Metal3. A net named in stub_reach
# carries its stubs on to that other net's track, so that two matched nets
# on different tracks cross the same tracks.
set stub_reach {}
proc stub_ends {net y side} {
  global track stub_reach
  set ys [list $y $track($net,$side)]
  if {[dict exists $stub_reach $net]} {
    lappend ys $track([dict get $stub_reach $net],$side)
  }
  return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

proc stub_clash {net x low high} {
  global stubs
  foreach item $stubs {
    lassign [stub_span $item] other ox olow ohigh
    set apart [expr {abs($ox - $x)}]
    if {$apart >= 0.45 || ($other eq $net && $apart < 0.001)} { continue }
    if {$olow < $high + 0.21 && $low < $ohigh + 0.21} { return 1 }
  }
  return 0
}

# Smallest shift, in 0.05 um steps up to 20 um either way, that clears a
# set of stubs {net x y side}
proc clear_shift {items} {
  global track
  for {set step 0} {$step <= 400} {incr step} {
    foreach shift [list [expr {$step * 0.05}] [expr {-$step * 0.05}]] {
      set clash 0
      foreach item $items {
        lassign [stub_span $item] net x low high
        if {[stub_clash $net [expr {$x + $shift}] $low $high]} { set clash 1; break }
      }
      if {!$clash} { return $shift }
    }
  }
  error "no clear place for the stubs of [lindex $items 0 0]"
}

proc check_stubs {} {
  global stubs
  set count [llength $stubs]
  for {set i 0} {$i < $count} {incr i} {
    lassign [stub_span [lindex $stubs $i]] net x low high
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
      lassign [stub_span [lindex $stubs $j]] other ox olow ohigh
      set apart [expr {abs($ox - $x)}]
      if {$apart >= 0.41 || ($other eq $net && $apart < 0.001)} { continue }
      if {$olow < $high + 0.21 && $low < $ohigh + 0.21} {
        error "stubs of $net and $other meet at x = $x"
      }
    }
  }
}

# ---- row devices ------------------------------------------------------------
# An entry is {name width fingers up gate down length type mirror}.
# Columns alternate down (even) and up (odd) terminals, counted from the
# left, or from the right where mirror is set. The gate bar joins the gate
# pads in Metal2 and leaves through a down column, whose Metal3 above the
# row is free.
proc mos_entry {name width fingers up gate down {length ""} {type nmos} {mirror 0}} {
  if {$length eq ""} { set length $::length }
  return [list $name $width $fingers $up $gate $down $length $type $mirror]
}

# The gate bar lies over the generator's gate vias. bar_lift raises it
# where the generator's drain vias reach too near them.
set bar_lift 0.0

# Finger pitch of the kit's generator
proc mos_pitch {length} { return [expr {$length + 0.38}] }

proc mos_span {fingers {pitch ""}} {
  if {$pitch eq ""} { set pitch $::pitch }
  return [expr {$fingers * $pitch + 0.3}]
}

# A device is centred on the row's axis unless y moves it off.
proc draw_mos {entry x_left {y 0.0}} {
  global track track_w bar_lift
  lassign $entry name width fingers up gate down length type mirror
  set mirror [expr {$mirror eq "" ? 0 : $mirror}]
  set pitch [mos_pitch $length]
  set dummy [expr {$up eq "vss"}]
  set small [expr {$width < 1.5}]
  set span [mos_span $fingers $pitch]
  set x [expr {$x_left + $span / 2.0}]
  set diff_top [expr {$y + $width / 2.0 - 0.095}]
  set diff_bottom [expr {$y - $width / 2.0 - 0.095}]

  # Terminal vias sit only at the wired end of each strip (up columns at
  # the top, down columns at the bottom), which keeps Metal2 off the
  # fingers. A small device keeps full strips and gets its own gate via
  # above them, since the generator's gate via would sit too close.
  if {$small} {
    set cell [device_cell sg13_lv_$type w $width l $length nf $fingers \
                  guard 0 topc 1 botc 0 doports 0 viagate 0]
    set strip_top [expr {$diff_top - 0.03}]
    set via_top [expr {($diff_top + $diff_bottom) / 2.0}]
    set via_bottom $via_top
    set bar_bottom [expr {$strip_top + 0.21}]
  } elseif {$dummy} {
    set cell [device_cell sg13_lv_$type w $width l $length nf $fingers \
                  guard 0 topc 1 botc 0 doports 0]
    set strip_top [expr {$diff_top - 0.135}]
    set strip_bottom [expr {$diff_bottom + 0.135}]
    set bar_bottom [expr {$diff_top + 0.075 + $bar_lift}]
  } else {
    # The generator's source columns are the even ones from the left, so a
    # mirrored device with an odd finger count swaps the via ends.
    set coverage [expr {int(ceil(80.0 / ($width - 0.35)))}]
    set sign [expr {$mirror && $fingers % 2 ? "+" : "-"}]
    set other [expr {$sign eq "+" ? "-" : "+"}]
    set cell [device_cell sg13_lv_$type w $width l $length nf $fingers \
                  guard 0 topc 1 botc 0 doports 0 \
                  viasrc $sign$coverage viadrn $other$coverage]
    set via_top [expr {$diff_top - 0.235 - 0.145}]
    set via_bottom [expr {$diff_bottom + 0.235 + 0.145}]
    set bar_bottom [expr {$diff_top + 0.075 + $bar_lift}]
  }
  place $cell $name $x $y
  set bar_center [expr {$bar_bottom + 0.145}]

  # gate pads joined in Metal1 and Metal2
  set first_finger [expr {$x - ($fingers - 1) * $pitch / 2.0}]
  set last_finger [expr {$x + ($fingers - 1) * $pitch / 2.0}]
  set gate_column [expr {2 * int(($fingers + 1) / 4)}]
  set first_column [expr {$x - $fingers * $pitch / 2.0}]
  if {$mirror} { set gate_column [expr {$fingers - $gate_column}] }
  set gate_x [expr {$first_column + $gate_column * $pitch}]
  if {$small} {
    for {set finger 0} {$finger < $fingers} {incr finger} {
      set fx [expr {$first_finger + $finger * $pitch}]
      rect m1 [expr {$fx - 0.13}] [expr {$diff_top + 0.115}] [expr {$fx + 0.13}] [expr {$bar_center + 0.2}]
      via via1 $fx $bar_center
    }
  } elseif {$fingers > 1} {
    rect m1 [expr {$first_finger - 0.215}] [expr {$diff_top + 0.115}] \
        [expr {$last_finger + 0.215}] [expr {$diff_top + 0.325}]
  }
  rect m2 [expr {min($x - $span / 2.0 + 0.05, $gate_x - 0.1)}] $bar_bottom \
      [expr {max($x + $span / 2.0 - 0.05, $gate_x + 0.1)}] [expr {$bar_bottom + 0.29}]

  if {$dummy} {
    # gate, drain and source straight onto the vss track
    set rail [expr {$track(vss,bottom) + $track_w(vss,bottom) / 2.0}]
    if {$bar_lift > 0} {
      # a lifted bar would leave a notch beside the gate strip, so the
      # dummy's top is one plate
      rect m2 [expr {$x - $span / 2.0 + 0.05}] $strip_top \
          [expr {$x + $span / 2.0 - 0.05}] $bar_bottom
    } else {
      rect m2 [expr {$gate_x - 0.1}] $strip_top [expr {$gate_x + 0.1}] $bar_bottom
    }
    for {set column 0} {$column <= $fingers} {incr column} {
      set cx [expr {$first_column + $column * $pitch}]
      rect m2 [expr {$cx - 0.1}] [expr {$rail - 0.1}] [expr {$cx + 0.1}] $strip_bottom
    }
  } else {
    for {set column 0} {$column <= $fingers} {incr column} {
      set place_column [expr {$mirror ? $fingers - $column : $column}]
      set cx [expr {$first_column + $place_column * $pitch}]
      if {$column % 2} {
        stub $up $cx $via_top [net_side $up top]
      } else {
        stub $down $cx $via_bottom [net_side $down bottom]
      }
      if {$small} {
        rect m2 [expr {$cx - 0.1}] [expr {$strip_top - 0.75}] [expr {$cx + 0.1}] $strip_top
      }
    }
    stub $gate $gate_x $bar_center [net_side $gate top]
  }
  return [expr {$x_left + $span}]
}

# Common-centroid order: one half is built by spreading each kind evenly,
# and the caller mirrors it for the other half.
proc spread {counts} {
  set keyed {}
  set total 0
  foreach {kind count} $counts { incr total $count }
  set offset 0.0
  foreach {kind count} $counts {
    for {set i 0} {$i < $count} {incr i} {
      lappend keyed [list [expr {($i + 0.5 + $offset) * $total / $count}] $kind]
    }
    set offset [expr {$offset + 0.1}]
  }
  set order {}
  foreach item [lsort -real -index 0 $keyed] { lappend order [lindex $item 1] }
  return $order
}

# ---- substrate ties -----------------------------------------------------------
# A tie strip along the row, pSD to the substrate or nSD inside an NWell,
# joined to the Metal2 track over it by one long Via1
proc tie_strip {left right center {type psd}} {
  set contact [dict get {psd psc nsd nsc} $type]
  rect $type $left [expr {$center - 0.2}] $right [expr {$center + 0.2}]
  rect m1 $left [expr {$center - 0.13}] $right [expr {$center + 0.13}]
  rect $contact [expr {$left + 0.12}] [expr {$center - 0.08}] \
      [expr {$right - 0.12}] [expr {$center + 0.08}]
  via_area via1 [expr {$left + 0.2}] [expr {$center - 0.1}] \
      [expr {$right - 0.2}] [expr {$center + 0.1}]
}

# ---- resistors --------------------------------------------------------------
# Bodies run along y, centred on y; returns the distance from the centre
# to each pad's centre.
proc draw_rppd {name width length x_left {y 0}} {
  set cell [device_cell rppd w $width l $length guard 0 bar 0 doports 0]
  place $cell $name [expr {$x_left + $width / 2.0}] $y
  set pad [expr {$length / 2.0 + 0.24}]

  # The generator's pads on a narrow body are under Metal2's least area
  if {$width < 0.8} {
    set xc [expr {$x_left + $width / 2.0}]
    foreach yc [list [expr {$y + $pad}] [expr {$y - $pad}]] {
      rect m2 [expr {$xc - 0.25}] [expr {$yc - 0.3}] [expr {$xc + 0.25}] [expr {$yc + 0.3}]
    }
  }
  if {[info exists ::top_base] && $y == 0 && $pad + 0.2 > $::top_base - 0.3} {
    error "$name reaches the tracks"
  }
  return $pad
}

# ---- capacitors ---------------------------------------------------------------
# A cap_cmim centred on x and y, with its top plate drawn on TopMetal1.
# The bottom plate is the generator's Metal5, 0.6 um wider on every side.
proc mim_cap {name width length x y} {
  set cell [device_cell cap_cmim w $width l $length doports 0]
  place $cell $name $x $y
  rect m6 [expr {$x - $width / 2.0}] [expr {$y - $length / 2.0}] \
      [expr {$x + $width / 2.0}] [expr {$y + $length / 2.0}]
}

# Metal2 to Metal5 over one rectangle, vias over all of it
proc stack {x1 y1 x2 y2} {
  foreach layer {m2 m3 m4 m5} { rect $layer $x1 $y1 $x2 $y2 }
  foreach layer {via2 via3 via4} { via_area $layer $x1 $y1 $x2 $y2 }
}

# ---- device groups and passives ------------------------------------------------
# draw_group lays the named entries of the script's devices dict side by
# side from x; pmos_group does the same inside an NWell from vdd's track up.
proc draw_group {names} {
  global devices x group_gap widest
  foreach name $names {
    set entry [dict get $devices $name]
    set x [draw_mos $entry $x]
    set x [expr {$x + $group_gap}]
    set widest [expr {max($widest, [lindex $entry 1])}]
  }
  set x [expr {$x - $group_gap}]
}

proc pmos_group {names} {
  global x well_gap well_margin widest wells vdd_center
  set x [expr {$x + $well_gap}]
  set left $x
  set widest 0
  draw_group $names
  set top [expr {$widest / 2.0 - 0.095 + 0.4}]
  set well [list [expr {$left - $well_margin}] [expr {$vdd_center - 0.5}] \
                [expr {$x + $well_margin}] $top]
  rect nwell {*}$well
  lappend wells $well
  set x [expr {$x + $well_gap}]
}

# An rppd turned upright at (x, y), and a group of stubs moved along x by the
# least step that keeps it clear of the stubs already laid
proc resistor {name width length x y} {
  set cell [device_cell rppd w $width l $length guard 0 bar 0 doports 0]
  box values [q $x]um [q $y]um [q $x]um [q $y]um
  getcell $cell 90 child 0 0
  identify $name
}

proc place_group {items} {
  global stubs
  set shift [clear_shift $items]
  foreach item $items {
    lassign $item net x y side
    lappend stubs [list $net [expr {$x + $shift}] $y $side]
  }
  return $shift
}

# ---- ports and output ---------------------------------------------------------
# Ports in order, each on the Metal2 spot that label_at holds for it. The
# spots are also written to TOP.pins, where the assembly finds them.
proc make_ports {port_order} {
  global label_at top_cell
  set pins [open $top_cell.pins w]
  set number 1
  foreach net $port_order {
    lassign $label_at($net) x1 y1 x2 y2 layer
    if {$layer eq ""} { set layer metal2 }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net FreeSans 0.4 0 0 0 c $layer
    port make $number
    port use [expr {$net eq "vdd" ? "power" : ($net eq "vss" ? "ground" : "signal")}]
    puts $pins [list $net $layer [q $x1] [q $y1] [q $x2] [q $y2]]
    incr number
  }
  close $pins
}

# Magic writes rppd without EXTBlock (111/0), so the resistor would not be
# recognised. It is added over each resistor's pSD, and only then is the
# block's GDS written.
proc write_layout {name} {
  writeall force
  gds write magic_raw
  set extblock {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
psd, poly_res, extblock = [layout.layer(n, 0) for n in (14, 128, 111)]
for cell in layout.each_cell():
    if not cell.shapes(poly_res).is_empty():
        cell.shapes(extblock).insert(db.Region(cell.shapes(psd)).merged())
layout.write(sys.argv[2])
}
  exec $::env(PYTHON_EXE) -c $extblock magic_raw.gds $name.gds
}
