# ----------------------------------------------------------------------------
# lna_core.tcl        Draws lna_core from the kit's device generators
# ----------------------------------------------------------------------------
# Run by Magic from the output folder (make layout). The row of fingers
# lies along x at y = 0, with gate and drain wiring above it and source
# wiring below. Devices are wired by Metal3 stubs onto Metal2 tracks.

# ---- sizes ------------------------------------------------------------------
# Generator widths are per finger; the schematic gives the total.
set length            0.13
set finger_width      5       ;# M1 finger, also Mb and replica fingers
set m1_units          16      ;# M1, separate instances
set m1_fingers        5
set mb_units          16      ;# bias diode, 1:5 of M1
set replica_fingers   24      ;# replica input fingers a side
set end_dummies       1       ;# dummy fingers at each end of the row
set m2_units          6       ;# M2 as parallel instances
set m2_fingers        10
set m2_finger_width   5
set cascode_units     8       ;# replica cascode, instances a side
set cascode_fingers   12
set cascode_width     5
set rcas_gate_width   3.75    ;# two fingers
set rcas_gate_fingers 2
set rcas_drop_width   0.5
set load_width        2       ;# replica load segments, four a side
set load_length       4.0
set load_segments     4
set bridge_width      2       ;# replica degeneration segments
set bridge_length     3.51
set bridge_segments   4
set sense_width       1
set sense_length      23
set rl_width          10
set rl_length         4.2
set cap_side          52      ;# Ccascode and Csupply, 4 pF each
set replica_bias      1       ;# Rsense pair, Mrcas_gate and Mrcas_drop

# ---- drawing rules ----------------------------------------------------------
set pitch             0.51    ;# generator finger pitch
set device_gap        0.3     ;# between fingers of the interleaved row
set group_gap         1.2     ;# between device groups
set resistor_gap      1.2
set track_gap         0.5     ;# over the 0.24 um wide-metal space
set rf_gap            1.5     ;# beside g, d1, src and out
set track_width       0.8
set heavy_width       1.2     ;# supply and signal-path tracks
set top_base          4.2     ;# lower edge of the first track above the row
set tap_center       -3.3     ;# substrate tie strip under the row

set heavy_nets {vss vdd src d1 out}
set rf_nets    {g d1 src out}

# Tracks above the row, nearest first, then below it. The signal path
# takes the nearest ones, which keeps its stubs short. Resistor pads sit
# about 3.4 um from the row axis, clear of every track.
set top_order    {g d1 rcs ndrain_p ndrain_n nmb rin_p rin_n vbias vcas rcas vdd}
set bottom_order {vss src rtail_p rtail_n out rout_p rout_n nrcas}
if {!$replica_bias} {
  set top_order [lsearch -all -inline -not -exact $top_order rcs]
  set bottom_order [lsearch -all -inline -not -exact $bottom_order nrcas]
}
set port_order   {g src out vcas vbias nmb rin_p rin_n rout_p rout_n
                  rtail_p rtail_n rcas vdd vss}

# ---- helpers ----------------------------------------------------------------
proc q {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
  box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
  paint $layer
}

set via_list {}
proc via {layer x y {size 0.2}} {
  global via_list
  set half [expr {$size / 2.0}]
  lappend via_list [list $layer [expr {$x - $half}] [expr {$y - $half}] \
                      [expr {$x + $half}] [expr {$y + $half}]]
}

set cells [dict create]
proc device_cell {kind args} {
  global cells
  set key "$kind $args"
  if {![dict exists $cells $key]} {
    dict set cells $key [magic::gencell_makecell sg13g2::$kind {*}$args]
    load lna_core
  }
  return [dict get $cells $key]
}

proc place {cell name x y} {
  box values [q $x]um [q $y]um [q $x]um [q $y]um
  getcell $cell child 0 0
  identify $name
}

# stubs: {net x y_from side}, a Metal3 line from a device terminal to the
# net's track on that side
set stubs {}
proc stub {net x y side} {
  global stubs
  lappend stubs [list $net $x $y $side]
}

# ---- tracks -----------------------------------------------------------------
# Signal-path tracks keep a wider space to their neighbours, which holds
# their side-wall coupling down over the length of the row.
proc track_space {previous net} {
  global rf_nets rf_gap track_gap
  if {$previous in $rf_nets || $net in $rf_nets} { return $rf_gap }
  return $track_gap
}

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
set y [expr {$tap_center + $heavy_width / 2.0}]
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

# ---- row devices ------------------------------------------------------------
# Columns alternate down (even) and up (odd) terminals. The gate bar joins
# the gate pads in Metal2 and leaves through a down column, whose Metal3
# above the row is free.
proc mos_entry {name width fingers up gate down} {
  return [list $name $width $fingers $up $gate $down]
}

proc mos_span {fingers} {
  global pitch
  return [expr {$fingers * $pitch + 0.3}]
}

proc draw_mos {entry x_left} {
  global pitch length track track_w
  lassign $entry name width fingers up gate down
  set dummy [expr {$up eq "vss"}]
  set small [expr {$width < 1.0}]
  set x [expr {$x_left + [mos_span $fingers] / 2.0}]
  set diff_top [expr {$width / 2.0 - 0.095}]
  set diff_bottom [expr {-$width / 2.0 - 0.095}]

  # Terminal vias sit only at the wired end of each strip (up columns at
  # the top, down columns at the bottom), which keeps Metal2 off the
  # fingers. A small device keeps full strips and gets its own gate via
  # above them, since the generator's gate via would sit too close.
  if {$small} {
    set cell [device_cell sg13_lv_nmos w $width l $length nf $fingers \
                  guard 0 topc 1 botc 0 doports 0 viagate 0]
    set strip_top [expr {$diff_top - 0.03}]
    set via_top [expr {($diff_top + $diff_bottom) / 2.0}]
    set via_bottom $via_top
    set bar_bottom [expr {$strip_top + 0.21}]
  } elseif {$dummy} {
    set cell [device_cell sg13_lv_nmos w $width l $length nf $fingers \
                  guard 0 topc 1 botc 0 doports 0]
    set strip_top [expr {$diff_top - 0.135}]
    set strip_bottom [expr {$diff_bottom + 0.135}]
    set bar_bottom [expr {$diff_top + 0.075}]
  } else {
    set coverage [expr {int(ceil(80.0 / ($width - 0.35)))}]
    set cell [device_cell sg13_lv_nmos w $width l $length nf $fingers \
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
  set span [mos_span $fingers]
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

# Interleaved row: one half is built by spreading each kind evenly, the
# other half is its mirror image, so the centroids of M1, Mb and both
# replica sides all lie on the row's centre.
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

foreach count [list $m1_units $mb_units $replica_fingers] {
  if {$count % 2} { error "unit counts must be even for the mirrored row" }
}
set half [spread [list p [expr {$replica_fingers / 2}] m1 [expr {$m1_units / 2}] \
                      n [expr {$replica_fingers / 2}] mb [expr {$mb_units / 2}]]]
set finger_order [concat $half [lreverse $half]]

# ---- drawing ----------------------------------------------------------------
load lna_core
box values 0 0 0 0

set x 0.0
set row_left $x

# replica cascode bias
if {$replica_bias} {
  set x [draw_mos [mos_entry xmrcas_drop $rcas_drop_width 1 rcs rcas nrcas] $x]
  set x [expr {$x + $group_gap}]
  set x [draw_mos [mos_entry xmrcas_gate $rcas_gate_width $rcas_gate_fingers rcas rcas nrcas] $x]
  set x [expr {$x + $group_gap}]
}

# replica cascodes, ABBA, sources up onto ndrain
set index(p) 0
set index(n) 0
for {set unit 0} {$unit < 2 * $cascode_units} {incr unit} {
  set side [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "p" : "n"}]
  set other [expr {$side eq "p" ? "n" : "p"}]
  incr index($side)
  set x [draw_mos [mos_entry xmcascode_${side}_$index($side) $cascode_width \
                       $cascode_fingers ndrain_$side rcas rout_$other] $x]
  set x [expr {$x + $group_gap}]
}

# the interleaved row between dummies
for {set i 1} {$i <= $end_dummies} {incr i} {
  set x [draw_mos [mos_entry xdummy_left$i $finger_width 1 vss vss vss] $x]
  set x [expr {$x + $device_gap}]
}
set main_left $x
foreach kind {m1 mb p n} { set placed($kind) 0 }
foreach kind $finger_order {
  incr placed($kind)
  switch $kind {
    m1 { set entry [mos_entry xm1_$placed(m1) $finger_width $m1_fingers d1 g src] }
    mb { set entry [mos_entry xmb_$placed(mb) $finger_width 1 nmb vbias vss] }
    p  { set entry [mos_entry xminput_p$placed(p) $finger_width 1 ndrain_p rin_p rtail_p] }
    n  { set entry [mos_entry xminput_n$placed(n) $finger_width 1 ndrain_n rin_n rtail_n] }
  }
  set x [draw_mos $entry $x]
  set x [expr {$x + $device_gap}]
}
set main_right [expr {$x - $device_gap}]
for {set i 1} {$i <= $end_dummies} {incr i} {
  set x [draw_mos [mos_entry xdummy_right$i $finger_width 1 vss vss vss] $x]
  set x [expr {$x + $device_gap}]
}
set x [expr {$x - $device_gap + $group_gap}]

# M2, sources up onto d1
for {set unit 1} {$unit <= $m2_units} {incr unit} {
  set x [draw_mos [mos_entry xm2_$unit $m2_finger_width $m2_fingers d1 vcas out] $x]
  set x [expr {$x + $group_gap}]
}
set row_right [expr {$x - $group_gap}]

# substrate ties along the whole row, under the vss track
set tap_left [expr {$row_left - 0.5}]
set tap_right [expr {$row_right + 0.5}]
rect psd $tap_left [expr {$tap_center - 0.2}] $tap_right [expr {$tap_center + 0.2}]
rect m1 $tap_left [expr {$tap_center - 0.13}] $tap_right [expr {$tap_center + 0.13}]
rect psc [expr {$tap_left + 0.12}] [expr {$tap_center - 0.08}] \
    [expr {$tap_right - 0.12}] [expr {$tap_center + 0.08}]
lappend via_list [list via1 [expr {$tap_left + 0.2}] [expr {$tap_center - 0.1}] \
                       [expr {$tap_right - 0.2}] [expr {$tap_center + 0.1}]]

# ---- resistors --------------------------------------------------------------
# All bodies run along y. Loads and bridge share one common-centroid row.
proc draw_rppd {name width length x_left {y 0}} {
  set cell [device_cell rppd w $width l $length guard 0 bar 0 doports 0]
  place $cell $name [expr {$x_left + $width / 2.0}] $y
  set pad [expr {$length / 2.0 + 0.24}]
  if {$y == 0 && $pad + 0.2 > $::top_base - 0.3} { error "$name reaches the tracks" }
  return $pad
}

set x [expr {$row_right + 3.0}]
set resistor_left $x
foreach count [list $load_segments $bridge_segments] {
  if {$count % 2} { error "segment counts must be even for the mirrored row" }
}
set half [spread [list p [expr {$load_segments / 2}] n [expr {$load_segments / 2}] \
                      d [expr {$bridge_segments / 2}]]]
set resistor_order [concat $half [lreverse $half]]
set index(p) 0
set index(n) 0
set index(d) 0
foreach kind $resistor_order {
  incr index($kind)
  set xc [expr {$x + ($kind eq "d" ? $bridge_width : $load_width) / 2.0}]
  if {$kind eq "d"} {
    set pad [draw_rppd xrdegeneration_$index(d) $bridge_width $bridge_length $x]
    stub rtail_p [expr {$xc - 0.5}] $pad bottom
    stub rtail_n [expr {$xc + 0.5}] [expr {-$pad}] bottom
    set x [expr {$x + $bridge_width + $resistor_gap}]
  } else {
    set pad [draw_rppd xrload_$kind$index($kind) $load_width $load_length $x]
    stub vdd $xc $pad top
    stub rout_$kind $xc [expr {-$pad}] bottom
    set x [expr {$x + $load_width + $resistor_gap}]
  }
}
set pad [draw_rppd xrl $rl_width $rl_length $x]
for {set k -2} {$k <= 2} {incr k} {
  stub vdd [expr {$x + $rl_width / 2.0 + 2.0 * $k}] $pad top
  stub out [expr {$x + $rl_width / 2.0 + 2.0 * $k}] [expr {-$pad}] bottom
}
set x [expr {$x + $rl_width + $resistor_gap + 1.0}]

# Rsense is longer than the row is tall. Its top pad sits just above the
# rcs track and both pads are wired along its body, so only rcs and the
# tails reach it.
if {$replica_bias} {
  set sense_pad [expr {$sense_length / 2.0 + 0.24}]
  set sense_y [expr {$track(rcs,top) + $track_w(rcs,top) / 2.0 + 1.0 - $sense_pad}]
  foreach side {p n} {
    set low [expr {$sense_y - $sense_pad}]
    set edge [expr {$track(rtail_$side,bottom) - $track_w(rtail_$side,bottom) / 2.0}]
    if {$low + 0.5 > $edge} { error "Rsense pad meets the rtail_$side track" }
    draw_rppd xrsense_$side $sense_width $sense_length $x $sense_y
    stub rcs [expr {$x + $sense_width / 2.0}] [expr {$sense_y + $sense_pad}] top
    stub rtail_$side [expr {$x + $sense_width / 2.0}] $low bottom
    set x [expr {$x + $sense_width + $resistor_gap}]
  }
}
set right_edge $x

# ---- capacitors -------------------------------------------------------------
# Above the tracks, centred over the interleaved row, whose stubs stop
# below vcas, so the top plates reach vcas and vdd straight down.
set cap_cell [device_cell cap_cmim w $cap_side l $cap_side doports 0]
set plate [expr {$cap_side / 2.0 + 0.6}]
set island_bottom [expr {$top_edge + 1.0}]
set island_top [expr {$island_bottom + 3.0}]
set cap_y [expr {$island_top + 1.5 + $plate}]
set cap_pitch [expr {2 * $plate + 3.0}]
set cap_x [expr {($main_left + $main_right) / 2.0 - $cap_pitch / 2.0}]
set vss_riser [expr {$row_left - 3.0}]

foreach name {xccascode xcsupply} net {vcas vdd} {
  place $cap_cell $name $cap_x $cap_y

  # top plate: TopMetal1 tab down to a via stack beside the bottom plate
  set tab_left [expr {$cap_x - 1.5}]
  set tab_right [expr {$cap_x + 1.5}]
  rect m6 [expr {$cap_x - $cap_side / 2.0}] [expr {$cap_y - $cap_side / 2.0}] \
      [expr {$cap_x + $cap_side / 2.0}] [expr {$cap_y + $cap_side / 2.0}]
  rect m6 [expr {$tab_left - 0.5}] [expr {$island_bottom - 0.5}] \
      [expr {$tab_right + 0.5}] [expr {$cap_y - $cap_side / 2.0}]
  rect m5 $tab_left $island_bottom $tab_right $island_top
  rect m4 $tab_left $island_bottom $tab_right $island_top
  rect m3 [expr {$cap_x - 0.5}] [expr {$track($net,top) - 0.35}] [expr {$cap_x + 0.5}] $island_top
  lappend via_list [list via5 [expr {$tab_left + 0.2}] [expr {$island_bottom + 0.2}] \
                        [expr {$tab_right - 0.2}] [expr {$island_top - 0.2}]]
  lappend via_list [list via4 $tab_left $island_bottom $tab_right $island_top]
  lappend via_list [list via3 [expr {$cap_x - 0.5}] $island_bottom \
                        [expr {$cap_x + 0.5}] $island_top]
  via via2 [expr {$cap_x - 0.25}] $track($net,top)
  via via2 [expr {$cap_x + 0.25}] $track($net,top)
  set track_end($net) $cap_x

  set cap_x [expr {$cap_x + $cap_pitch}]
}

# bottom plates: joined in Metal5 between the caps, and strapped to the
# vss riser at the left
set first_plate [expr {$cap_x - 2 * $cap_pitch - $plate}]
rect m5 [expr {$first_plate + 2 * $plate - 1.0}] [expr {$cap_y - 5.0}] \
    [expr {$first_plate + $cap_pitch + 1.0}] [expr {$cap_y + 5.0}]
rect m5 [expr {$vss_riser - 1.0}] [expr {$cap_y - 1.0}] [expr {$first_plate + 1.0}] [expr {$cap_y + 1.0}]
rect m4 [expr {$vss_riser - 1.0}] [expr {$cap_y - 1.0}] [expr {$vss_riser + 1.0}] [expr {$cap_y + 1.0}]
rect m3 [expr {$vss_riser - 1.0}] [expr {$track(vss,bottom) - 0.35}] [expr {$vss_riser + 1.0}] [expr {$cap_y + 1.0}]
lappend via_list [list via4 [expr {$vss_riser - 1.0}] [expr {$cap_y - 1.0}] \
                      [expr {$vss_riser + 1.0}] [expr {$cap_y + 1.0}]]
lappend via_list [list via3 [expr {$vss_riser - 1.0}] [expr {$cap_y - 1.0}] \
                      [expr {$vss_riser + 1.0}] [expr {$cap_y + 1.0}]]
via via2 [expr {$vss_riser - 0.5}] $track(vss,bottom)
via via2 [expr {$vss_riser + 0.5}] $track(vss,bottom)
set track_start(vss) [expr {$vss_riser - 1.0}]
set track_end(vss) $tap_right

# ---- stubs and tracks -------------------------------------------------------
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
  set xs $reach($net,$side)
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

foreach item $via_list {
  lassign $item layer x1 y1 x2 y2
  rect $layer $x1 $y1 $x2 $y2
}

# ---- ports ------------------------------------------------------------------
set number 1
foreach net $port_order {
  lassign $label_at($net) x1 y1 x2 y2
  box values [q $x1]um [q $y1]um [q $x2]um [q $y2]um
  label $net FreeSans 0.4 0 0 0 c metal2
  port make $number
  port use [expr {$net eq "vdd" ? "power" : ($net eq "vss" ? "ground" : "signal")}]
  incr number
}

# ---- output -----------------------------------------------------------------
select top cell
puts "lna_core: [box values] um, [llength $finger_order] interleaved devices"
puts "lna_core order: $finger_order"
puts "lna_core resistors: $resistor_order"
writeall force
gds write magic_raw

# Magic writes rppd without EXTBlock (111/0), so the resistor would not be
# recognised. It is added over each resistor's pSD, and only then is
# lna_core.gds written.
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
exec $::env(PYTHON_EXE) -c $extblock magic_raw.gds lna_core.gds
quit -noprompt
