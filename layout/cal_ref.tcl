# ----------------------------------------------------------------------------
# cal_ref.tcl         Draws cal_ref from the kit's device generators
# ----------------------------------------------------------------------------

# ---- devices ----------------------------------------------------------------
# name, type, finger width, fingers, length, then the nets of the up
# columns, the gate and the down columns. The string's taps are up
# columns, so every switch reaches them on the top tracks.
proc device {name type finger fingers length up gate down} {
  global devices
  dict set devices $name [list $name $finger $fingers $up $gate $down $length $type 0]
}

set switches {
  rin_p rin_hi rin_lo
  rin_n rin_lo rin_hi
  ref_p ref_hi ref_lo
  ref_n ref_lo ref_hi
}
set nmos_names {}
set pmos_names {}
foreach {output off on} $switches {
  device xmswap_${output}_n0 nmos 2 1 0.13 $off swap_b $output
  device xmswap_${output}_n1 nmos 2 1 0.13 $on  swap   $output
  device xmswap_${output}_p0 pmos 4 1 0.13 $off swap   $output
  device xmswap_${output}_p1 pmos 4 1 0.13 $on  swap_b $output
  lappend nmos_names xmswap_${output}_n0 xmswap_${output}_n1
  lappend pmos_names xmswap_${output}_p0 xmswap_${output}_p1
}
device xminverter_n nmos 1 1 0.13 swap_b swap   vss
device xmlevel      nmos 2 1 0.13 nlevel nlevel vss
device xminverter_p pmos 2 1 0.13 swap_b swap   vdd
device xmstring     pmos 4 2 0.5  rin_hi vstring ref_lo
lappend nmos_names xminverter_n xmlevel
set pmos_names [concat xminverter_p $pmos_names xmstring]

# ---- string -----------------------------------------------------------------
set segment_width     2
set segment_length    3.6     ;# 500 ohm
set level_length      15      ;# 2 kohm
set top_segments      14      ;# vdd to ref_hi
set target_segments   15      ;# ref_hi to ref_lo
set step_segments     16      ;# rin_hi to rin_lo
set level_segments    13      ;# rin_lo to nlevel
set segment_gap       1.2
set lane_gap          0.3     ;# from a pad's Metal2 to its link lane
set lane_width        0.5

# ---- drawing rules ----------------------------------------------------------
set length            0.13
set pitch             0.51
set group_gap         1.2
set well_gap          2.0
set well_margin       0.5
set track_gap         0.5
set rf_gap            0.5
set track_width       0.8
set heavy_width       1.2
set riser_gap         1.5
set string_gap        4.0     ;# from the last riser to the first segment

set widest_finger 4
set segment_pitch [expr {$segment_width + $segment_gap}]
set pad [expr {$segment_length / 2.0 + 0.24}]
set pad_edge [expr {$pad + 0.185}]
set lane_low [expr {$pad_edge + $lane_gap}]
set lane_high [expr {$lane_low + $lane_width}]
set top_base [expr {max($widest_finger / 2.0 + 1.7, $lane_high + 1.0)}]
set tap_center [expr {-$widest_finger / 2.0 - 0.8}]
set vdd_center [expr {$tap_center - $heavy_width - $track_gap}]

set heavy_nets {vss vdd}
set rf_nets    {}
set port_order {swap vstring rin_p rin_n ref_p ref_n vdd vss}

# ---- helpers ----------------------------------------------------------------
set top_cell cal_ref
source [file join [file dirname [info script]] draw.tcl]
set bar_lift 0.04

# NWell over the PMOS, from the ntap strip under the vdd track to above
# the widest diffusion (pmos_group)
set wells {}

# ---- switches, Mlevel and Mstring -------------------------------------------
load cal_ref
box values 0 0 0 0
set x 0.0
set row_left $x
set widest 0
draw_group $nmos_names
set x [expr {$x + $group_gap}]
pmos_group $pmos_names
set mos_right $x

# ---- substrate and well ties ------------------------------------------------
set tap_left [expr {$row_left - 0.5}]
set edges [list $tap_left]
foreach well $wells {
  lassign $well left bottom right top
  lappend edges [expr {$left - 1.0}] [expr {$right + 1.0}]
  tie_strip [expr {$left + 0.5}] [expr {$right - 0.5}] $vdd_center nsd
}
lassign $edges tap_left tap_right
tie_strip $tap_left $tap_right $tap_center
set track_start(vss) $tap_left
set track_end(vss) $tap_right
set track_start(vdd) [expr {[lindex $wells 0 0] + 0.5}]

# ---- risers -----------------------------------------------------------------
# vdd rises to the top for the upper segments. ref_lo's switches sit on
# its top track, Mstring and the target's end on its bottom one, and the
# riser joins them between Mstring and the string.
set riser_x [expr {$mos_right + $riser_gap}]
foreach net {ref_lo vdd} {
  set riser($net) $riser_x
  set riser_x [expr {$riser_x + $riser_gap}]
}
set track_end(vdd) $riser(vdd)

# ---- string -----------------------------------------------------------------
# Step and target alternate in one row, step at both ends, so that both
# centroids lie on the row's centre; a dummy closes each end. The step
# runs left to right from rin_hi, the target right to left from ref_hi,
# which leaves ref_lo and rin_hi beside Mstring and ref_hi and rin_lo
# beside the upper and level segments.
#
# Links alternate between the chains' layers from side to side: below the
# row the step's links run on Metal2 and the target's on Metal3, above it
# the other way round. The two chains can cross, and each has seven
# Metal3 links.
proc segment_x {position} {
  global string_left segment_pitch segment_width
  return [expr {$string_left + $position * $segment_pitch + $segment_width / 2.0}]
}

proc pad_y {side {centre 0.0} {reach ""}} {
  if {$reach eq ""} { set reach $::pad }
  return [expr {$side eq "top" ? $centre + $reach : $centre - $reach}]
}

proc link {layer side from to} {
  global pad lane_low lane_high
  set sign [expr {$side eq "top" ? 1 : -1}]
  set near [expr {$sign * $lane_low}]
  set far [expr {$sign * $lane_high}]
  set pad_centre [expr {$sign * $pad}]
  set half [expr {$layer eq "m2" ? 0.4 : 0.7}]
  foreach xc [list [segment_x $from] [segment_x $to]] {
    rect $layer [expr {$xc - $half}] [expr {min($pad_centre, $far)}] \
        [expr {$xc + $half}] [expr {max($pad_centre, $far)}]
    if {$layer eq "m3"} {
      via_area via2 [expr {$xc - 0.6}] [expr {$pad_centre - 0.1}] \
          [expr {$xc + 0.6}] [expr {$pad_centre + 0.1}]
    }
  }
  set left [expr {min([segment_x $from], [segment_x $to]) - $half}]
  set right [expr {max([segment_x $from], [segment_x $to]) + $half}]
  rect $layer $left [expr {min($near, $far)}] $right [expr {max($near, $far)}]
}

# Pads that carry the string's current reach their tracks through three
# stubs, which keeps single Via2 cuts out of the step and the target.
proc tap {net position side {track_side ""} {centre 0.0} {reach ""}} {
  if {$track_side eq ""} { set track_side $side }
  set xc [segment_x $position]
  foreach dx {-0.6 0.0 0.6} {
    stub $net [expr {$xc + $dx}] [pad_y $side $centre $reach] $track_side
  }
}

set string_left [expr {$riser_x - $riser_gap + $string_gap}]
set row_order {}
for {set index 1} {$index <= $step_segments} {incr index} {
  lappend row_order step
  if {$index < $step_segments} { lappend row_order target }
}
if {$target_segments != $step_segments - 1} {
  error "the step must have one segment more than the target"
}
set last [llength $row_order]

# Positions count from the left dummy at 0. The step's segment i sits at
# 2i - 1, the target's segment j at 2 (target_segments + 1 - j).
draw_rppd xrdummy_left $segment_width $segment_length [expr {[segment_x 0] - $segment_width / 2.0}]
set step_index 0
set position 0
foreach kind $row_order {
  incr position
  set left [expr {[segment_x $position] - $segment_width / 2.0}]
  if {$kind eq "step"} {
    incr step_index
    draw_rppd xrrin_lo_$step_index $segment_width $segment_length $left
    if {$step_index > 1} {
      set side [expr {$step_index % 2 ? "top" : "bottom"}]
      link [expr {$side eq "top" ? "m3" : "m2"}] $side [expr {$position - 2}] $position
    }
  } else {
    set number [expr {$target_segments + 1 - $position / 2}]
    draw_rppd xrref_lo_$number $segment_width $segment_length $left
    if {$number < $target_segments} {
      set side [expr {$number % 2 ? "bottom" : "top"}]
      link [expr {$side eq "top" ? "m2" : "m3"}] $side $position [expr {$position - 2}]
    }
  }
}
draw_rppd xrdummy_right $segment_width $segment_length [expr {[segment_x [expr {$last + 1}]] - $segment_width / 2.0}]

# Both pads of each dummy go to the neighbouring tap's track.
foreach position [list 0 [expr {$last + 1}]] net {rin_hi rin_lo} {
  stub $net [segment_x $position] [pad_y top] top
  stub $net [segment_x $position] [pad_y bottom] top
}

tap rin_hi 1 top
tap ref_lo 2 bottom
tap ref_hi [expr {$last - 1}] top
tap rin_lo $last top

# ---- upper and level segments -------------------------------------------------
# Beside the row, each chain in a serpentine whose neighbouring pads are
# joined in Metal2. The upper chain runs from vdd at its right end to
# ref_hi next to the row. The level chain hangs from rin_lo with its lower
# pads level with the row's, so that only the two lowest top tracks pass
# its upper pads, which lie above them.
proc join_pads {left_position right_position y} {
  rect m2 [expr {[segment_x $left_position] - 0.93}] [expr {$y - 0.185}] \
      [expr {[segment_x $right_position] + 0.93}] [expr {$y + 0.185}]
}

set upper_right [expr {$last + 1 + $top_segments}]
for {set index 1} {$index <= $top_segments} {incr index} {
  set position [expr {$upper_right + 1 - $index}]
  draw_rppd xrref_hi_$index $segment_width $segment_length [expr {[segment_x $position] - $segment_width / 2.0}]
  if {$index > 1} {
    join_pads $position [expr {$position + 1}] [pad_y [expr {$index % 2 ? "top" : "bottom"}]]
  }
}
tap vdd $upper_right top
tap ref_hi [expr {$last + 2}] top

set level_pad [expr {$level_length / 2.0 + 0.24}]
set level_centre [expr {$level_pad - $pad}]
for {set index 1} {$index <= $level_segments} {incr index} {
  set position [expr {$upper_right + $index}]
  draw_rppd xrnlevel_$index $segment_width $level_length \
      [expr {[segment_x $position] - $segment_width / 2.0}] $level_centre
  if {$index > 1} {
    set y [expr {$index % 2 ? $level_centre - $level_pad : $level_centre + $level_pad}]
    join_pads [expr {$position - 1}] $position $y
  }
}
set level_right [expr {$upper_right + $level_segments}]
tap rin_lo [expr {$upper_right + 1}] bottom top $level_centre $level_pad
tap nlevel $level_right top top $level_centre $level_pad

# ---- tracks -----------------------------------------------------------------
# rin_lo and nlevel reach the level chain and take the two lowest lanes,
# under its upper pads; the riser nets follow.
set top_order [concat {rin_lo nlevel ref_lo vdd} \
                   [pack_lanes {swap swap_b vstring rin_hi ref_hi} top 1.5]]
set bottom_order [concat {vss vdd} [pack_lanes {rin_p rin_n ref_p ref_n ref_lo} bottom 1.5]]
lay_tracks [expr {$tap_center + $heavy_width / 2.0}]
if {abs($track(vdd,bottom) - $vdd_center) > 0.001} { error "vdd track moved off the ntap strips" }
set lane_top [expr {$track(nlevel,top) + $track_w(nlevel,top) / 2.0}]
if {$lane_top + 0.3 > $level_centre + $level_pad - 0.185} { error "nlevel track reaches the level pads" }
foreach net {ref_lo vdd} {
  stub $net $riser($net) $track($net,top) bottom
  stub $net $riser($net) $track($net,top) top
}

# ---- stubs, tracks and ports ------------------------------------------------
check_stubs
draw_tracks
paint_vias
make_ports $port_order

# ---- output -----------------------------------------------------------------
select top cell
puts "cal_ref: [box values] um, [llength $row_order] segments in the row"
puts "cal_ref order: $row_order"
write_layout cal_ref
quit -noprompt
