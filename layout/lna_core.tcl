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
set m2_fingers        9       ;# fixed part of M2, always to out
set m2_finger_width   7.5
set steer_fingers     31      ;# switched parts, one to out and one to vdd
set steer_finger_width 7.5
set steer_cap_side    36.5    ;# Csteer_out and Csteer_vdd, 2 pF each
set cascode_units     8       ;# replica cascode, instances a side
set cascode_fingers   6
set cascode_width     10      ;# off the RF path, wide fingers halve the extracted devices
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
set dump_width        7.75    ;# Rdump, R_L at 300/232.5
set cap_side          52      ;# Ccascode and Csupply, 4 pF each
set replica_bias      1       ;# Rsense pair, Mrcas_gate and Mrcas_drop

# ---- drawing rules ----------------------------------------------------------
set pitch             0.51    ;# generator finger pitch
set device_gap        0.3     ;# between fingers of the interleaved row
set group_gap         1.2     ;# between device groups
set well_gap          2.0     ;# between devices on either side of an NWell edge
set well_margin       0.5     ;# NWell beyond the PMOS diffusion
set resistor_gap      1.2
set track_gap         0.5     ;# over the 0.24 um wide-metal space
set rf_gap            1.5     ;# beside g, d1, src and out
set track_width       0.8
set heavy_width       1.2     ;# supply and signal-path tracks
set top_base          4.2     ;# lower edge of the first track above the row
set tap_center       -3.3     ;# substrate tie strip under the row

set heavy_nets {vss vdd src d1 out dump}
set rf_nets    {g d1 src out}

# Tracks above the row, nearest first, then below it. The signal path
# takes the nearest ones, which keeps its stubs short. Resistor pads sit
# about 3.4 um from the row axis, clear of every track.
# vcas and vdd also run below the row for the mode switches, and rise to
# their upper tracks beside them. dump takes the vdd copy of M2 to Rdump.
set top_order    {g d1 rcs ndrain_p ndrain_n nmb rin_p rin_n vbias vcas rcas
                  steer_out steer_vdd gain_lo gain_hi vdd}
set bottom_order {vss src rtail_p rtail_n out rout_p rout_n nrcas dump vcas vdd}
if {!$replica_bias} {
  set top_order [lsearch -all -inline -not -exact $top_order rcs]
  set bottom_order [lsearch -all -inline -not -exact $bottom_order nrcas]
}
set port_order   {g src out vcas vbias nmb rin_p rin_n rout_p rout_n
                  rtail_p rtail_n rcas gain_lo vdd vss}

# ---- helpers ----------------------------------------------------------------
set top_cell lna_core
source [file join [file dirname [info script]] draw.tcl]

# ---- tracks -----------------------------------------------------------------
lay_tracks [expr {$tap_center + $heavy_width / 2.0}]

# ---- row devices ------------------------------------------------------------
# Interleaved row: one half is built by spreading each kind evenly, the
# other half is its mirror image, so the centroids of M1, Mb and both
# replica sides all lie on the row's centre.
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
# Their fingers are wider than the row is tall, so they are raised to share
# its lower edge, which keeps them clear of the tie strip below it.
set cascode_lift [expr {($cascode_width - $finger_width) / 2.0}]
set index(p) 0
set index(n) 0
for {set unit 0} {$unit < 2 * $cascode_units} {incr unit} {
  set side [expr {($unit % 4 == 0 || $unit % 4 == 3) ? "p" : "n"}]
  set other [expr {$side eq "p" ? "n" : "p"}]
  incr index($side)
  set x [draw_mos [mos_entry xmcascode_${side}_$index($side) $cascode_width \
                       $cascode_fingers ndrain_$side rcas rout_$other] $x $cascode_lift]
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

# M2 in three parts, sources up onto d1, raised like the replica cascodes
foreach {name width fingers gate drain} [list \
    xm2     $m2_finger_width    $m2_fingers    vcas      out \
    xm2_out $steer_finger_width $steer_fingers steer_out out \
    xm2_vdd $steer_finger_width $steer_fingers steer_vdd dump] {
  set lift [expr {($width - $finger_width) / 2.0}]
  set x [draw_mos [mos_entry $name $width $fingers d1 $gate $drain] $x $lift]
  set x [expr {$x + $group_gap}]
}

# Risers of vcas and vdd from their lower tracks, clear of every stub
proc riser {net x} {
  global track
  set x [expr {$x + [clear_shift [list [list $net $x $track($net,bottom) top]]]}]
  stub $net $x $track($net,bottom) top
  stub $net $x $track($net,bottom) bottom
  return $x
}
riser vdd [expr {$x - $group_gap / 2.0}]

# mode switches: pull-downs, inverter and the NMOS of the transmission gates
set x [expr {$x + 0.3}]
foreach {name width fingers up gate down} {
    xmpull_out   2 1 steer_out gain_lo vss
    xmpass_out_n 4 1 steer_out gain_hi vcas
    xmmode_n     1 1 gain_hi   gain_lo vss
    xmpass_vdd_n 4 1 steer_vdd gain_lo vcas
    xmpull_vdd   2 1 steer_vdd gain_hi vss} {
  set x [draw_mos [mos_entry $name $width $fingers $up $gate $down] $x]
  set x [expr {$x + $group_gap}]
}
set nmos_right [expr {$x - $group_gap}]
riser vcas [expr {$nmos_right + $well_gap / 2.0}]

# PMOS of the transmission gates and the inverter in one NWell, tied to vdd
# by an nSD strip above them
set x [expr {$nmos_right + $well_gap}]
set well_left $x
foreach {name width fingers up gate down} {
    xmpass_out_p 4 2 steer_out gain_lo vcas
    xmmode_p     2 1 gain_hi   gain_lo vdd
    xmpass_vdd_p 4 2 steer_vdd gain_hi vcas} {
  set x [draw_mos [mos_entry $name $width $fingers $up $gate $down $length pmos] $x]
  set x [expr {$x + $group_gap}]
}
set well_right [expr {$x - $group_gap}]
set ntap_center 3.4
rect nwell [expr {$well_left - $well_margin}] [expr {-2.0 - 0.095 - $well_margin}] \
    [expr {$well_right + $well_margin}] [expr {$ntap_center + 0.2 + $well_margin}]
tie_strip $well_left $well_right $ntap_center nsd
rect m2 $well_left [expr {$ntap_center - 0.3}] $well_right [expr {$ntap_center + 0.3}]
set ntap_x [expr {$well_left + 0.5}]
set ntap_x [expr {$ntap_x + [clear_shift [list [list vdd $ntap_x $ntap_center top]]]}]
stub vdd $ntap_x $ntap_center top
set row_right $well_right

# substrate ties along the row, under the vss track, stopping short of the
# NWell
set tap_left [expr {$row_left - 0.5}]
set tap_right [expr {$well_left - $well_margin - 1.0}]
tie_strip $tap_left $tap_right $tap_center

# ---- resistors --------------------------------------------------------------
# All bodies run along y. Loads and bridge share one common-centroid row.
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
set pad [draw_rppd xrdump $dump_width $rl_length $x]
for {set k -1} {$k <= 1} {incr k} {
  stub vdd [expr {$x + $dump_width / 2.0 + 2.0 * $k}] $pad top
  stub dump [expr {$x + $dump_width / 2.0 + 2.0 * $k}] [expr {-$pad}] bottom
}
set x [expr {$x + $dump_width + $resistor_gap + 1.0}]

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
# Above the tracks, Ccascode and Csupply centred over the interleaved row,
# whose stubs stop below vcas, so the top plates reach vcas and vdd straight
# down. The steering caps follow to the right over M2. All bottom plates
# share one lower edge.
set island_bottom [expr {$top_edge + 1.0}]
set island_top [expr {$island_bottom + 3.0}]
set plate_bottom [expr {$island_top + 1.5}]
set vss_riser [expr {$row_left - 3.0}]
set cap_list [list xccascode vcas $cap_side xcsupply vdd $cap_side \
                  xcsteer_out steer_out $steer_cap_side xcsteer_vdd steer_vdd $steer_cap_side]
set cursor [expr {($main_left + $main_right) / 2.0 - $cap_side - 1.2 - 1.5}]
set plates {}

foreach {name net side} $cap_list {
  set plate [expr {$side / 2.0 + 0.6}]
  set cap_y [expr {$plate_bottom + $plate}]
  set cap_x [expr {$cursor + $plate}]

  # the steering caps move until their risers clear every stub
  if {$net ni {vcas vdd}} {
    set low [expr {$track($net,top) - 0.35}]
    for {set step 0} {$step < 200} {incr step} {
      set clash 0
      foreach edge {-0.4 0 0.4} {
        if {[stub_clash $net [expr {$cap_x + $edge}] $low $island_top]} { set clash 1 }
      }
      if {!$clash} break
      set cap_x [expr {$cap_x + 0.1}]
    }
    if {$clash} { error "no clear riser for $name" }
  }
  place [device_cell cap_cmim w $side l $side doports 0] $name $cap_x $cap_y
  lappend plates [expr {$cap_x - $plate}] [expr {$cap_x + $plate}]

  # top plate: TopMetal1 tab down to a via stack beside the bottom plate
  set tab_left [expr {$cap_x - 1.5}]
  set tab_right [expr {$cap_x + 1.5}]
  rect m6 [expr {$cap_x - $side / 2.0}] [expr {$cap_y - $side / 2.0}] \
      [expr {$cap_x + $side / 2.0}] [expr {$cap_y + $side / 2.0}]
  rect m6 [expr {$tab_left - 0.5}] [expr {$island_bottom - 0.5}] \
      [expr {$tab_right + 0.5}] [expr {$cap_y - $side / 2.0}]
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
  if {![info exists track_end($net)] || $track_end($net) < $cap_x} {
    set track_end($net) $cap_x
  }

  set cursor [expr {$cap_x + $plate + 3.0}]
}

# bottom plates: joined in Metal5 between the caps, and strapped to the
# vss riser at the left
set band_low [expr {$plate_bottom + 1.0}]
set band_high [expr {$plate_bottom + 11.0}]
foreach {left right} [lrange $plates 1 end-1] {
  rect m5 [expr {$left - 1.0}] $band_low [expr {$right + 1.0}] $band_high
}
set strap [expr {($band_low + $band_high) / 2.0}]
set first_plate [lindex $plates 0]
rect m5 [expr {$vss_riser - 1.0}] [expr {$strap - 1.0}] [expr {$first_plate + 1.0}] [expr {$strap + 1.0}]
rect m4 [expr {$vss_riser - 1.0}] [expr {$strap - 1.0}] [expr {$vss_riser + 1.0}] [expr {$strap + 1.0}]
rect m3 [expr {$vss_riser - 1.0}] [expr {$track(vss,bottom) - 0.35}] [expr {$vss_riser + 1.0}] [expr {$strap + 1.0}]
lappend via_list [list via4 [expr {$vss_riser - 1.0}] [expr {$strap - 1.0}] \
                      [expr {$vss_riser + 1.0}] [expr {$strap + 1.0}]]
lappend via_list [list via3 [expr {$vss_riser - 1.0}] [expr {$strap - 1.0}] \
                      [expr {$vss_riser + 1.0}] [expr {$strap + 1.0}]]
via via2 [expr {$vss_riser - 0.5}] $track(vss,bottom)
via via2 [expr {$vss_riser + 0.5}] $track(vss,bottom)
set track_start(vss) [expr {$vss_riser - 1.0}]
set track_end(vss) $tap_right

# ---- stubs and tracks -------------------------------------------------------
draw_tracks
paint_vias

# ---- ports ------------------------------------------------------------------
make_ports $port_order

# ---- output -----------------------------------------------------------------
select top cell
puts "lna_core: [box values] um, [llength $finger_order] interleaved devices"
puts "lna_core order: $finger_order"
puts "lna_core resistors: $resistor_order"
write_layout lna_core
quit -noprompt
