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
proc track_space {previous net} {
  global rf_nets rf_gap track_gap
  if {$previous in $rf_nets || $net in $rf_nets} { return $rf_gap }
  return $track_gap
}

# Track centres and widths from top_order upwards of top_base and from
# bottom_order downwards of bottom_base, into track(net,side) and
# track_w(net,side); sets top_edge and bottom_edge.
proc lay_tracks {bottom_base} {
  global top_order bottom_order top_base heavy_nets heavy_width track_width
  global track track_w top_edge bottom_edge
  set y $top_base
  set previous ""
  foreach net $top_order {
    if {$previous ne ""} { set y [expr {$y + [track_space $previous $net]}] }
    set width [expr {$net in $heavy_nets ? $heavy_width : $track_width}]
    set track($net,top) [expr {$y + $width / 2.0}]
    set track_w($net,top) $width
    set y [expr {$y + $width}]
    set previous $net
  }
  set top_edge $y
  set y $bottom_base
  set previous ""
  foreach net $bottom_order {
    if {$previous ne ""} { set y [expr {$y - [track_space $previous $net]}] }
    set width [expr {$net in $heavy_nets ? $heavy_width : $track_width}]
    set track($net,bottom) [expr {$y - $width / 2.0}]
    set track_w($net,bottom) $width
    set y [expr {$y - $width}]
    set previous $net
  }
  set bottom_edge $y
}

# Stubs onto their tracks, then each track from its first to its last
# stub. track_start and track_end stretch a track to a riser; label_at
# keeps the left end of each track for its port.
proc draw_tracks {} {
  global stubs top_order bottom_order track track_w track_start track_end label_at
  foreach item $stubs {
    lassign $item net x y side
    set ty $track($net,$side)
    set y1 [expr {min($y, $ty) - 0.145}]
    set y2 [expr {max($y, $ty) + 0.145}]
    rect m3 [expr {$x - 0.1}] $y1 [expr {$x + 0.1}] $y2
    via via2 $x $y
    via via2 $x $ty
    lappend reach($net,$side) $x
  }
  foreach net [concat $top_order $bottom_order] {
    set side [expr {$net in $top_order ? "top" : "bottom"}]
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

# ---- row devices ------------------------------------------------------------
# An entry is {name width fingers up gate down length type}. Columns
# alternate down (even) and up (odd) terminals. The gate bar joins the gate
# pads in Metal2 and leaves through a down column, whose Metal3 above the
# row is free.
proc mos_entry {name width fingers up gate down {length ""} {type nmos}} {
  if {$length eq ""} { set length $::length }
  return [list $name $width $fingers $up $gate $down $length $type]
}

# Finger pitch of the kit's generator
proc mos_pitch {length} { return [expr {$length + 0.38}] }

proc mos_span {fingers {pitch ""}} {
  if {$pitch eq ""} { set pitch $::pitch }
  return [expr {$fingers * $pitch + 0.3}]
}

proc draw_mos {entry x_left} {
  global track track_w
  lassign $entry name width fingers up gate down length type
  set pitch [mos_pitch $length]
  set dummy [expr {$up eq "vss"}]
  set small [expr {$width < 1.0}]
  set span [mos_span $fingers $pitch]
  set x [expr {$x_left + $span / 2.0}]
  set diff_top [expr {$width / 2.0 - 0.095}]
  set diff_bottom [expr {-$width / 2.0 - 0.095}]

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
    set bar_bottom [expr {$diff_top + 0.075}]
  } else {
    set coverage [expr {int(ceil(80.0 / ($width - 0.35)))}]
    set cell [device_cell sg13_lv_$type w $width l $length nf $fingers \
                  guard 0 topc 1 botc 0 doports 0 \
                  viasrc -$coverage viadrn +$coverage]
    set via_top [expr {$diff_top - 0.235 - 0.145}]
    set via_bottom [expr {$diff_bottom + 0.235 + 0.145}]
    set bar_bottom [expr {$diff_top + 0.075}]
  }
  place $cell $name $x 0
  set bar_center [expr {$bar_bottom + 0.145}]

  # gate pads joined in Metal1 and Metal2
  set first_finger [expr {$x - ($fingers - 1) * $pitch / 2.0}]
  set last_finger [expr {$x + ($fingers - 1) * $pitch / 2.0}]
  set gate_column [expr {2 * int(($fingers + 1) / 4)}]
  set first_column [expr {$x - $fingers * $pitch / 2.0}]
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
    rect m2 [expr {$gate_x - 0.1}] $strip_top [expr {$gate_x + 0.1}] $bar_bottom
    for {set column 0} {$column <= $fingers} {incr column} {
      set cx [expr {$first_column + $column * $pitch}]
      rect m2 [expr {$cx - 0.1}] [expr {$rail - 0.1}] [expr {$cx + 0.1}] $strip_bottom
    }
  } else {
    for {set column 0} {$column <= $fingers} {incr column} {
      set cx [expr {$first_column + $column * $pitch}]
      if {$column % 2} {
        stub $up $cx $via_top top
      } else {
        stub $down $cx $via_bottom bottom
      }
      if {$small} {
        rect m2 [expr {$cx - 0.1}] [expr {$strip_top - 0.75}] [expr {$cx + 0.1}] $strip_top
      }
    }
    stub $gate $gate_x $bar_center top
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
# A pSD strip along the row, joined to the Metal2 track over it by one
# long Via1
proc tie_strip {left right center} {
  rect psd $left [expr {$center - 0.2}] $right [expr {$center + 0.2}]
  rect m1 $left [expr {$center - 0.13}] $right [expr {$center + 0.13}]
  rect psc [expr {$left + 0.12}] [expr {$center - 0.08}] \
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

# ---- ports and output ---------------------------------------------------------
# Ports in order, each on the Metal2 spot that label_at holds for it
proc make_ports {port_order} {
  global label_at
  set number 1
  foreach net $port_order {
    lassign $label_at($net) x1 y1 x2 y2 layer
    if {$layer eq ""} { set layer metal2 }
    box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
    label $net FreeSans 0.4 0 0 0 c $layer
    port make $number
    port use [expr {$net eq "vdd" ? "power" : ($net eq "vss" ? "ground" : "signal")}]
    incr number
  }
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
