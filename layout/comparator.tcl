# ----------------------------------------------------------------------------
# comparator.tcl      Draws the comparator from the kit's device generators
# ----------------------------------------------------------------------------

# ---- devices ----------------------------------------------------------------
# name, type, finger width, fingers, length, then the nets of the up
# columns, the gate and the down columns. Generator widths are per finger.
# Fingers are up to 10 um wide because the extraction gives every finger an
# instance of its own, and the whole-circuit benches spend their time there.
proc device {name type finger fingers length up gate down} {
  global devices mirrored
  dict set devices $name [list $name $finger $fingers $up $gate $down $length $type \
                              [expr {$name in $mirrored}]]
}

# The b side and the right-hand tails are drawn as mirror images of the a
# side, so that both latch nodes see the same neighbours.
set mirrored {xmtb xmtcb xmtg xmtcg xmib xmnb xmpb xmrb xmrdb xmib1 xmib2 xmh1 xmh2 xmh3 xmh4 xmh5 xmh6}

# bias and power-down
device xmpd    pmos 10  1  1    icmp     icmp     vdd   ;# 50 uA diode, long for matching
device xmpm    pmos 10  1  1    ncascode icmp     vdd
device xmpoff  pmos 1   1  0.13 icmp     cal_en   vdd
device xmpinv  pmos 1   1  0.13 cal_en_b cal_en   vdd
device xmnd    nmos 10  4  1    nbias    nbias    vss   ;# diode for the 25 uA tails
device xmnoff  nmos 1   1  0.13 nbias    cal_en_b vss
device xmninv  nmos 0.5 1  0.13 cal_en_b cal_en   vss

# preamplifier tails; each cascode's source goes up to its sink's drain
device xmta    nmos 10  2  1    tail_a   nbias    vss
device xmtb    nmos 10  2  1    tail_b   nbias    vss
device xmtca   nmos 10  2  0.5  tail_a   ncascode src_a ;# holds the pairs a target apart in common mode
device xmtcb   nmos 10  2  0.5  tail_b   ncascode src_b

# gain stage tail, cascoded like the preamplifier's
device xmtg    nmos 10  2  1    tail_g   nbias    vss
device xmtcg   nmos 10  2  0.5  tail_g   ncascode src_g

# StrongARM latch
device xmt     nmos 4   2  0.13 tail     clk      vss
device xmia    nmos 8   8  0.5  tail     pg_p     di_a  ;# 32 um2: latch offset under both stages' gain
device xmib    nmos 8   8  0.5  tail     pg_n     di_b
device xmna    nmos 4   2  0.5  lat_a    lat_b    di_a
device xmnb    nmos 4   2  0.5  lat_b    lat_a    di_b
device xmpa    pmos 4   2  0.5  lat_a    lat_b    vdd
device xmpb    pmos 4   2  0.5  lat_b    lat_a    vdd
device xmra    pmos 1   1  0.13 lat_a    clk      vdd
device xmrb    pmos 1   1  0.13 lat_b    clk      vdd
device xmrda   pmos 1   1  0.13 di_a     clk      vdd
device xmrdb   pmos 1   1  0.13 di_b     clk      vdd

# latch buffers and SR latch
device xmia1   pmos 1   1  0.13 set_a    lat_a    vdd
device xmia2   nmos 0.5 1  0.13 set_a    lat_a    vss
device xmib1   pmos 1   1  0.13 set_b    lat_b    vdd
device xmib2   nmos 0.5 1  0.13 set_b    lat_b    vss
device xmq1    pmos 2   1  0.13 q_s1     set_a    vdd
device xmq2    pmos 2   1  0.13 q_s2     cmp_b    q_s1
device xmq3    pmos 2   1  0.13 cmp_int  cal_en_b q_s2
device xmq4    nmos 0.5 1  0.13 cmp_int  set_a    vss
device xmq5    nmos 0.5 1  0.13 cmp_int  cmp_b    vss
device xmq6    nmos 0.5 1  0.13 cmp_int  cal_en_b vss
device xmh1    pmos 2   1  0.13 h_s1     set_b    vdd
device xmh2    pmos 2   1  0.13 h_s2     cmp_int  h_s1
device xmh3    pmos 2   1  0.13 cmp_b    vss      h_s2
device xmh4    nmos 0.5 1  0.13 cmp_b    set_b    vss
device xmh5    nmos 0.5 1  0.13 cmp_b    cmp_int  vss
device xmh6    nmos 0.5 1  0.13 cmp_b    vss      vss

# ---- input pairs ------------------------------------------------------------
# Ma1, Ma2, Mb1 and Mb2, 12 fingers each, drawn as two-finger units in
# one common-centroid row
set input_width       10      ;# 120 um2 a device: 0.36 mV Vt sigma
set input_length      1
set input_units       6
set input_fingers     2
set input_nets {
  a1 {pa_n out_p src_a}
  a2 {pa_p ref_p src_a}
  b1 {pa_p out_n src_b}
  b2 {pa_n ref_n src_b}
}

# ---- gain pair --------------------------------------------------------------
# Mg1 and Mg2, 8 fingers each, drawn as two-finger units in a
# common-centroid row of their own
set gain_width        10      ;# 80 um2 a device: 0.4 mV over the first stage's gain
set gain_length       1
set gain_units        4
set gain_fingers      2
set gain_nets {
  g1 {pg_n pa_p src_g}
  g2 {pg_p pa_n src_g}
}

# ---- passives ---------------------------------------------------------------
set load_width        2       ;# Rlp and Rln, 6.5 kohm: 0.17 V at 26 uA
set load_length       50
set gain_load_width   1       ;# Rgp and Rgn, 15.6 kohm: 0.2 V at 12.5 uA
set gain_load_length  60
set cascode_width     1       ;# Rcascode, 4 kohm: cascode gates 0.2 V over the diode
set cascode_length    15
set kick_side         25.8    ;# four kick capacitors, 1 pF each

# ---- drawing rules ----------------------------------------------------------
set length            0.13
set pitch             0.51
set device_gap        0.3     ;# between units of the input row
set group_gap         1.2     ;# between devices
set well_gap          2.0     ;# between devices on either side of an NWell edge
set well_margin       0.5     ;# NWell beyond the PMOS diffusion
set track_gap         0.5     ;# over the 0.24 um wide-metal space
set rf_gap            0.5
set track_width       0.8
set heavy_width       1.2     ;# supply tracks
set lift              1.5     ;# from the top tracks to the passives

# The first track above the row and the tie strip below it keep the same
# clearance from the widest finger as they had from a 5 um one.
set widest_finger $input_width
dict for {name entry} $devices {
  set widest_finger [expr {max($widest_finger, [lindex $entry 1])}]
}
set top_base   [expr {$widest_finger / 2.0 + 1.7}]  ;# lower edge of the first track above the row
set tap_center [expr {-$widest_finger / 2.0 - 0.8}] ;# substrate tie strip and the vss track over it

set heavy_nets {vss vdd}
set rf_nets    {}

# Tracks, nearest the row first. Both stages' outputs lie between vss and
# vdd, the gain stage's inside the preamplifier's in mirror order, then come
# the input gates in mirror order. Over the latch the same heights carry the
# two latch nodes side by side, each with its own set node beyond it, and
# the clock lies far above, so that neither side couples more to it. Below
# the row the latch's two inner nodes share one lane between vss and vdd,
# and the two tails' sources share the next. vdd and vss are reached from
# both sides and rise at the right end; the rest share lanes.
set top_first    {vss pa_p pg_n pg_p pa_n vdd {out_p set_a} {ref_p lat_a} {ref_n lat_b}
                  {out_n set_b} nbias ncascode}
set top_packed   {tail_a tail_b tail_g icmp cal_en cal_en_b tail clk cmp_int cmp_b cmp}
set bottom_first {vss {src_a di_a di_b} {src_b src_g} vdd}
set bottom_packed {q_s1 q_s2 h_s1 h_s2}
foreach net {src_a src_b src_g di_a di_b q_s1 q_s2 h_s1 h_s2} { set sides($net) bottom }
set port_order {out_p ref_p out_n ref_n clk cal_en icmp cmp vdd vss}

# ---- helpers ----------------------------------------------------------------
set top_cell comparator
source [file join [file dirname [info script]] draw.tcl]

# Stubs of both latch nodes and of set_a run on to set_b's track, so that
# the a and b sides cross the same tracks. With each stub ending at its own
# track, lat_b carried 0.6 fF more than lat_a, and the latch alone was
# 4.5 mV off balance at fast_hot. For the same reason the stubs of each
# stage's outputs span both of its tracks, whether they come from the row
# or from the passives above.
set stub_reach {lat_a set_b lat_b set_b set_a set_b pa_p pa_n pa_n pa_p pg_n pg_p pg_p pg_n}

# Two-finger and long devices get their drain vias right under the gate
# vias, so the gate bar is lifted 0.04 um to keep 0.21 um of Metal2 space.
set bar_lift 0.04

# The vss track lies over the tie strip and the vdd track three lanes
# below it; the other tracks are laid once every stub is known.
set track(vss,bottom)   $tap_center
set track_w(vss,bottom) $heavy_width
set vdd_center [expr {$tap_center - $heavy_width - 2 * $track_width - 3 * $track_gap}]

# NWell over a group of PMOS, from the ntap strip under the vdd track to
# above the widest diffusion (pmos_group)
set wells {}

proc nmos_group {names} {
  global x group_gap widest
  set widest 0
  draw_group $names
  set x [expr {$x + $group_gap}]
}

# Common-centroid row of two-finger units between dummies. One half
# spreads the kinds evenly and the other half is its mirror image.
# Returns the order and the left and right ends of the units.
proc matched_row {dummy_name nets units width fingers length} {
  global x device_gap group_gap
  set counts {}
  dict for {kind terminals} $nets { lappend counts $kind [expr {$units / 2}] }
  set half [spread $counts]
  set order [concat $half [lreverse $half]]

  set dummy [mos_entry ${dummy_name}_left $width $fingers vss vss vss $length]
  set x [expr {[draw_mos $dummy $x] + $device_gap}]
  set left $x
  dict for {kind terminals} $nets { set placed($kind) 0 }
  foreach kind $order {
    incr placed($kind)
    lassign [dict get $nets $kind] up gate down
    set mirror [expr {$placed($kind) > $units / 2}]
    set entry [mos_entry xm${kind}_$placed($kind) $width $fingers \
                   $up $gate $down $length nmos $mirror]
    set x [expr {[draw_mos $entry $x] + $device_gap}]
  }
  set right [expr {$x - $device_gap}]
  set dummy [mos_entry ${dummy_name}_right $width $fingers vss vss vss $length]
  set x [expr {[draw_mos $dummy $x] + $group_gap}]
  return [list $order $left $right]
}

# ---- row --------------------------------------------------------------------
load comparator
box values 0 0 0 0
set x 0.0
set row_left $x

pmos_group {xmpd xmpm xmpoff xmpinv}
nmos_group {xmnd xmnoff xmninv xmta xmtca}

# input pairs and the b tails, then the gain pair and its tails
lassign [matched_row xdummy $input_nets $input_units $input_width \
             $input_fingers $input_length] input_order input_left input_right
nmos_group {xmtcb xmtb}
lassign [matched_row xdummy_gain $gain_nets $gain_units $gain_width \
             $gain_fingers $gain_length] gain_order gain_left gain_right
nmos_group {xmtcg xmtg}

# latch, mirrored about the StrongARM's tail device
set x [expr {$x - $group_gap}]
set latch_left [expr {$x + $well_gap - $well_margin}]
pmos_group {xmia1 xmq1 xmq2 xmq3 xmrda xmra xmpa}
nmos_group {xmia2 xmq4 xmq5 xmq6 xmna xmia xmt xmib xmnb xmh6 xmh5 xmh4 xmib2}
set x [expr {$x - $group_gap}]
pmos_group {xmpb xmrb xmrdb xmh3 xmh2 xmh1 xmib1}

# ---- output buffer ----------------------------------------------------------
# The kit's sg13g2_buf_1, read from its library with its own layers. Its
# rails lie 1.89 um either side of the row axis; the VDD rail runs out to
# the right, clear of the pins' stubs, and drops to the vdd track there.
set buffer_gds [file join [pwd] sg13g2_buf_1.gds]
exec $::env(PYTHON_EXE) -c {
import sys
import klayout.db as db
library = db.Layout()
library.read(sys.argv[1])
layout = db.Layout()
layout.dbu = library.dbu
layout.create_cell("sg13g2_buf_1").copy_tree(library.cell("sg13g2_buf_1"))
layout.write(sys.argv[2])
} [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds] $buffer_gds
gds readonly true
gds read $buffer_gds
load comparator
set buffer_x [expr {$x + 0.5}]
set rail [expr {-3.78 / 2.0}]
box values [q $buffer_x]um [q $rail]um [q $buffer_x]um [q $rail]um
getcell sg13g2_buf_1 child 0 0
identify xbuf

# Via1 on the pin, and the stub's Via2 further along a Metal2 pad toward
# the track, since Magic drops a Via1 with a Via2 painted over it
proc buffer_pin {net dx dy side {reach 0.55}} {
  global buffer_x rail
  set px [expr {$buffer_x + $dx}]
  set py [expr {$rail + $dy}]
  set sy [expr {$side eq "top" ? $py + $reach : $py - $reach}]
  rect m2 [expr {$px - 0.2}] [expr {min($py, $sy) - 0.2}] [expr {$px + 0.2}] [expr {max($py, $sy) + 0.2}]
  via via1 $px $py
  stub $net $px $sy $side
}
buffer_pin cmp_int 0.4825 2.095 top
buffer_pin cmp 1.45 2.6 top
buffer_pin vss 0.89 0 bottom 0.85
rect m1 [expr {$buffer_x + 1.9}] [expr {$rail + 3.56}] [expr {$buffer_x + 3.2}] [expr {$rail + 4.0}]
buffer_pin vdd 2.9 3.78 bottom
set row_right [expr {$buffer_x + 3.2}]

# ---- substrate and well ties ------------------------------------------------
# pSD under the NMOS, stopping 1 um short of each NWell; nSD inside each
# NWell under the vdd track
set tap_left [expr {$row_left - 0.5}]
set edges [list $tap_left]
foreach well $wells {
  lassign $well left bottom right top
  lappend edges [expr {$left - 1.0}] [expr {$right + 1.0}]
  tie_strip [expr {$left + 0.5}] [expr {$right - 0.5}] $vdd_center nsd
}
lappend edges [expr {$buffer_x - 0.8}]
foreach {left right} $edges {
  if {$right - $left > 2.0} { tie_strip $left $right $tap_center }
}
set track_start(vss) $tap_left
set track_start(vdd) [expr {[lindex $wells 0 0] + 0.5}]

# ---- tracks -----------------------------------------------------------------
# Both supplies rise at the right end to their top tracks.
set riser_x [expr {$row_right + 1.5}]
foreach net {vdd vss} {
  lappend riser_nets $net
  set riser($net) $riser_x
  set track_end($net) $riser_x
  set riser_x [expr {$riser_x + 1.5}]
}
set top_order [concat $top_first [pack_lanes $top_packed top 1.5]]
set bottom_order [concat $bottom_first [pack_lanes $bottom_packed bottom 1.5]]
lay_tracks [expr {$tap_center + $heavy_width / 2.0}]
if {abs($track(vdd,bottom) - $vdd_center) > 0.001} { error "vdd track moved off the ntap strips" }
foreach net $riser_nets {
  stub $net $riser($net) $track($net,top) bottom
  stub $net $riser($net) $track($net,top) top
}

# A vdd shield lies as far above lat_b as the vdd track lies below lat_a,
# and the gain stage's outputs run on to its right end, so that both latch
# halves see the same tracks.
set latch_xs {}
foreach item $stubs {
  lassign $item net x
  if {$net in {lat_a lat_b}} { lappend latch_xs $x }
}
set shield_left  [expr {[tcl::mathfunc::min {*}$latch_xs] - 1.0}]
set shield_right [expr {[tcl::mathfunc::max {*}$latch_xs] + 2.0}]
set shield_y     $track(nbias,top)
rect m2 $shield_left [expr {$shield_y - 0.4}] $shield_right [expr {$shield_y + 0.4}]
stub vdd [expr {$shield_right - 0.3}] $shield_y top
foreach net {pg_p pg_n} { set track_end($net) [expr {$shield_right - 1.0}] }

# ---- passives ---------------------------------------------------------------
# Above the top tracks: both stages' loads side by side, the four kick
# capacitors side by side above them, and Rcascode over the bias devices.
# Each output's pads and islands lie over the pair that drives it, where
# both of its nets cross the same tracks. Each group is moved along x by
# the least step that keeps its stubs clear of the stubs below.
set base [expr {$top_edge + $lift}]
set low_y [expr {$base + $load_width / 2.0}]
set high_y [expr {$low_y + $load_width + 1.2}]

# A load pair with both output pads at its right end: the high one sits
# 3.2 um above the low one and about 3 um to the right, so that its stubs
# pass the low one's pads. Each moves on its own to clear the stubs below.
proc load_pair {low high width length x low_net high_net} {
  global low_y high_y
  set pad [expr {$length / 2.0 + 0.24}]
  set low_x [expr {$x + [place_group [list \
      [list vdd [expr {$x - $pad}] $low_y top] \
      [list $low_net [expr {$x + $pad}] $low_y top]]]}]
  set high_x [expr {$x + 3.0}]
  set high_x [expr {$high_x + [place_group [list \
      [list vdd [expr {$high_x - $pad}] $high_y top] \
      [list $high_net [expr {$high_x + $pad}] $high_y top]]]}]
  resistor $low $width $length $low_x $low_y
  resistor $high $width $length $high_x $high_y
}

# loads, the gain stage's ending 1 um inside its pair and the
# preamplifier's 3 um short of them
set load_pad [expr {$load_length / 2.0 + 0.24}]
set gain_pad [expr {$gain_load_length / 2.0 + 0.24}]
set gain_load_x [expr {$gain_right - 1.0 - 3.0 - $gain_pad}]
load_pair xrgp xrgn $gain_load_width $gain_load_length $gain_load_x pg_p pg_n
load_pair xrlp xrln $load_width $load_length \
    [expr {$gain_load_x - $gain_pad - 6.0 - $load_pad}] pa_p pa_n

# Rcascode, its ncascode end left
set bias_centre [expr {$row_left + 10.0}]
set pad [expr {$cascode_length / 2.0 + 0.24}]
set cascode_y [expr {$base + $cascode_width / 2.0}]
set shift [place_group [list \
    [list ncascode [expr {$bias_centre - $pad}] $cascode_y top] \
    [list nbias [expr {$bias_centre + $pad}] $cascode_y top]]]
resistor xrcascode $cascode_width $cascode_length [expr {$bias_centre + $shift}] $cascode_y

# Kick capacitors: the top plate comes down on TopMetal1 to an island
# beside the cap's centre, the bottom plate on Metal5 to one on the other
# side. The islands' Metal3 stubs reach the tracks. The caps stay clear of
# the latch, because one over the latch coupled the clock into its own
# plate and so into one latch input alone.
set island_bottom [expr {$high_y + $load_width / 2.0 + 1.5}]
set island_top [expr {$island_bottom + 3.0}]
set cap_offset [expr {$island_top + 1.0 + 0.6 + $kick_side / 2.0}]
proc kick_cap {name x top_net offset} {
  global kick_side island_bottom island_top cap_offset
  set island_y [expr {($island_bottom + $island_top) / 2.0}]
  set shift [place_group [list [list $top_net [expr {$x + $offset}] $island_y top] \
                             [list vss [expr {$x - $offset}] $island_y top]]]
  set x [expr {$x + $shift}]
  mim_cap $name $kick_side $kick_side $x $cap_offset
  set plate_low [expr {$cap_offset - $kick_side / 2.0}]

  set tx [expr {$x + $offset}]
  rect m6 [expr {$tx - 2.0}] [expr {$island_bottom - 0.5}] [expr {$tx + 2.0}] $plate_low
  foreach layer {m2 m3 m4 m5} {
    rect $layer [expr {$tx - 1.5}] $island_bottom [expr {$tx + 1.5}] $island_top
  }
  via_area via5 [expr {$tx - 1.3}] [expr {$island_bottom + 0.2}] \
      [expr {$tx + 1.3}] [expr {$island_top - 0.2}]
  via_area via4 [expr {$tx - 1.5}] $island_bottom [expr {$tx + 1.5}] $island_top
  via_area via3 [expr {$tx - 1.5}] $island_bottom [expr {$tx + 1.5}] $island_top

  set bx [expr {$x - $offset}]
  rect m5 [expr {$bx - 1.5}] $island_bottom [expr {$bx + 1.5}] [expr {$plate_low - 0.6}]
  foreach layer {m2 m3 m4} {
    rect $layer [expr {$bx - 1.5}] $island_bottom [expr {$bx + 1.5}] $island_top
  }
  via_area via4 [expr {$bx - 1.5}] $island_bottom [expr {$bx + 1.5}] $island_top
  via_area via3 [expr {$bx - 1.5}] $island_bottom [expr {$bx + 1.5}] $island_top
  return $x
}

# The preamplifier's caps turn their top-plate islands outward, over the
# input row. The gain stage's caps turn theirs inward, 6 um from centre, so
# that both land over the gain row with the caps' right edge short of the
# latch. The caps sit 1 um further apart than they need, which leaves room
# for each one's shift.
set cap_reach [expr {$kick_side / 2.0 + 0.6 + 1.0}]
set cap_pitch [expr {2.0 * $cap_reach + 1.0}]
set cap_right [expr {$latch_left - $cap_reach - 0.5}]
set caps {}
lappend caps [kick_cap xckick_p [expr {$cap_right - 3.0 * $cap_pitch}] pa_p -4.0]
lappend caps [kick_cap xckick_n [expr {$cap_right - 2.0 * $cap_pitch}] pa_n 4.0]
lappend caps [kick_cap xckick_gp [expr {$cap_right - $cap_pitch}] pg_p 6.0]
lappend caps [kick_cap xckick_gn $cap_right pg_n -6.0]
foreach left [lrange $caps 0 end-1] right [lrange $caps 1 end] {
  if {$right - $left < 2.0 * $cap_reach - 0.01} { error "the kick capacitors overlap" }
}

# ---- stubs, tracks and ports ------------------------------------------------
check_stubs
draw_tracks
paint_vias
make_ports $port_order

# ---- output -----------------------------------------------------------------
select top cell
puts "comparator: [box values] um, [llength $input_order] input units, [llength $gain_order] gain units"
puts "comparator order: $input_order"
puts "comparator gain order: $gain_order"
write_layout comparator
quit -noprompt
