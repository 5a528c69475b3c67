# ----------------------------------------------------------------------------
# bias_dac.tcl        Draws bias_dac from the kit's device generators
# ----------------------------------------------------------------------------

# ---- devices ----------------------------------------------------------------
# name, type, finger width, fingers, length, then the nets of the up
# columns, the gate and the down columns. Generator widths are per finger,
# and fingers are wide because every drawn finger is an instance of its own
# in the extracted netlist.
proc device {name type finger fingers length up gate down} {
  global devices
  dict set devices $name [list $name $finger $fingers $up $gate $down $length $type 0]
}

# return mirror, its outputs and the hold amplifier, in one NWell
device xmbias_p          pmos 20   8  1    vbias        ndac         vdd
device xmcas_p           pmos 20   2  1    vcas         ndac         vdd
device xmrcas_p          pmos 10   1  1    nrcas_source ndac         vdd
device xmhold_source     pmos 2.5  1  1    nhold_source ndac         vdd
device xmrcas_switch     pmos 2    1  0.13 rcas         cal_en_b     nrcas_source
device xmhold_switch     pmos 2    1  0.13 nhold        cal_en_b     nhold_source
device xmhold_drain_1    pmos 5    1  1    nhold_load   ntail_drain  nhold
device xmhold_tail_p     pmos 5    1  1    ntail        tail_p       nhold
device xmhold_tail_n     pmos 5    1  1    ntail        tail_n       nhold
device xmhold_drain_2    pmos 5    1  1    nhold_load   ntail_drain  nhold
device xmcopy            pmos 8    1  0.5  vstring      vstring      ncopy
device xminverter_p      pmos 2    1  0.13 cal_en_b     cal_en       vdd

# enables, hold amplifier load and vcas generation
device xminverter_n      nmos 1    1  0.13 cal_en_b     cal_en       vss
device xmtail_off        nmos 1    1  0.13 ntail        cal_en_b     vss
device xmhold_load       nmos 4    1  2    nhold_load   nhold_load   vss
device xmhold_out        nmos 4    1  2    ntail        nhold_load   vss
device xmcas_drop        nmos 2    1  0.13 ncas         vcas         vss
device xmcas_gate        nmos 5    3  0.13 vcas         vcas         ncas
device xmb_cascode       nmos 5    12 0.13 vbias        vcas         nmb
device xmcascode_bias    nmos 1    1  2    vcn          vcn          vss

# code and enable switches
device xmswitch4         nmos 8    2  0.13 ndac         code4        nswitch4
device xmswitch3         nmos 8    1  0.13 ndac         code3        nswitch3
device xmswitch2         nmos 4    1  0.13 ndac         code2        nswitch2
device xmswitch1         nmos 2    1  0.13 ndac         code1        nswitch1
device xmswitch0         nmos 1    1  0.13 ndac         code0        nswitch0
device xmswitch_comparator nmos 4  1  0.13 icmp         cal_en       nswitch_comparator
device xmswitch_string   nmos 1    1  0.13 vstring      cal_en       nswitch_string

# sinks outside the unit array, in Mreference's 4 um fingers
device xmsink_base       nmos 4    10 1    nsink_base       iref     vss
device xmsink_base_end   nmos 2    1  1    nsink_base       iref     vss
device xmcascode_base    nmos 21   2  0.5  ndac             vcn      nsink_base
device xmsink_comparator nmos 4    8  1    nsink_comparator iref     vss
device xmcascode_comparator nmos 16 2  0.5  nswitch_comparator vcn    nsink_comparator
device xmsink_string     nmos 4    2  1    nsink_string     iref     vss
device xmcascode_string  nmos 8    1  0.5  nswitch_string   vcn      nsink_string

# The tail switch sits beside the tail row, so the diode's current enters
# its drain track there and the hold amplifier's sense line carries none.
device xmtail_switch     nmos 10   1  0.13 ntail_drain  cal_en       ntail_source

# ---- unit arrays ------------------------------------------------------------
# Mreference and the five binary sinks are 4 um units of one finger, in
# one common-centroid row with dummies at its ends. The single unit of bit
# 0 sits in the middle and the rest are mirrored about it. The cascodes
# form a second row of 8 um fingers, since every drawn finger is an
# extracted instance, mirrored about bits 1 and 0 in the middle. Their
# current density falls with finger width, so every bit from 1 up keeps
# Mreference_cascode's width and only bit 0 is narrower.
set unit_width     4
set unit_length    1
set cascode_length 0.5
set unit_counts    {r 8 b4 16 b3 8 b2 4 b1 2 b0 1}
set cascode_widths {r 8 b4 8 b3 8 b2 8 b1 8 b0 4}
set unit_names     {r xmreference b4 xmsink4 b3 xmsink3 b2 xmsink2 b1 xmsink1 b0 xmsink0}
set cascode_names  {r xmreference_cascode b4 xmcascode4 b3 xmcascode3 b2 xmcascode2
                    b1 xmcascode1 b0 xmcascode0}
set unit_drains    {r nref b4 nsink4 b3 nsink3 b2 nsink2 b1 nsink1 b0 nsink0}
set cascode_drains {r iref b4 nswitch4 b3 nswitch3 b2 nswitch2 b1 nswitch1 b0 nswitch0}

# ---- tail mirror ------------------------------------------------------------
# Both tail sinks and the diode interleaved in one row of 24 um fingers,
# 49, 49 and 8 of them, so the ratio is the finger count's. The diode's
# finger must stay the sinks' width. Every finger is a device of its own,
# so each source and drain column carries one finger's current and the
# drop through its vias is alike for the sinks and the diode. Each side's
# count is odd, so the right half mirrors the left with the sides
# exchanged.
set tail_width     24
set diode_width    24
set tail_length    0.5
set tail_units     53      ;# a half
set tail_gap       3.0     ;# port landing between the halves

# Half row from the middle out: the diode at the places below, one sink of
# side p next to the middle, and the rest in groups of n p p n. That keeps
# both sides' centroids on the middle and gives the diode the sinks' mean
# drop along the strap from the middle.
set diode_at {4 22 37 48}
set inner {}
set group 0
for {set place 1} {$place <= $tail_units} {incr place} {
  if {$place in $diode_at} {
    lappend inner d
  } elseif {$place == 1} {
    lappend inner p
  } else {
    lappend inner [string index nppn [expr {$group % 4}]]
    incr group
  }
}
set tail_half [lreverse $inner]

# ---- passives ---------------------------------------------------------------
set copy_segments  29      ;# Rcopy, 500 ohm each
set copy_width     2
set copy_length    3.6
set bias_width     0.5     ;# Rcascode_bias
set bias_length    40
set decoupling     26      ;# Cbias and Ccas, 1 pF each

# ---- drawing rules ----------------------------------------------------------
set length         0.13
set pitch          0.51
set device_gap     0.3
set group_gap      1.2
set resistor_gap   1.2
set well_gap       2.0
set well_margin    0.5
set track_gap      0.5
set rf_gap         0.5
set track_width    0.8
set heavy_width    1.2
set lift           1.5

set widest_finger $tail_width
set top_base   [expr {$widest_finger / 2.0 + 1.7}]
set tap_center [expr {-$widest_finger / 2.0 - 0.8}]

set heavy_nets {vss vdd tail_p tail_n}
set rf_nets    {}
set net_width(tail_p)      2.4
set net_width(tail_n)      2.4
set net_width(ntail_drain) 2.4

# Every net but the supplies has its track on one side. Source nets go
# below the row, since each device's gate leaves upwards through a source
# column; gate nets go above it.
foreach net {nref nsink0 nsink1 nsink2 nsink3 nsink4 nsink_base nsink_comparator
             nsink_string nswitch0 nswitch1 nswitch2 nswitch3 nswitch4
             nswitch_comparator nswitch_string ncopy ntail_source nrcas_source
             nmb ncas nhold_source nhold} {
  set sides($net) bottom
}
set port_order {iref code4 code3 code2 code1 code0 cal_en vbias vcas nmb tail_p tail_n
                icmp rcas vstring vdd vss}

# ---- helpers ----------------------------------------------------------------
set top_cell bias_dac
source [file join [file dirname [info script]] draw.tcl]

set bar_lift 0.04
set track(vss,bottom)   $tap_center
set track_w(vss,bottom) $heavy_width
set vdd_center [expr {$tap_center - $heavy_width - $track_gap}]

# Units drawn side by side, the second half of a mirrored order as mirror
# images. An even order may open by middle_gap between its halves, whose
# centre is kept in middle_x.
proc draw_units {order entries {middle_gap 0}} {
  global x device_gap middle_x
  set count [llength $order]
  foreach kind [dict keys $entries] { set placed($kind) 0 }
  set index 0
  foreach kind $order {
    if {$middle_gap > 0 && $count % 2 == 0 && $index == $count / 2} {
      set middle_x [expr {$x - $device_gap + $middle_gap / 2.0}]
      set x [expr {$x - $device_gap + $middle_gap}]
    }
    incr placed($kind)
    lassign [dict get $entries $kind] name width fingers up gate down length
    set mirror [expr {$index >= $count / 2 && ($count % 2 == 0 || $index > $count / 2)}]
    set entry [mos_entry ${name}_$placed($kind) $width $fingers $up $gate $down $length nmos $mirror]
    set x [expr {[draw_mos $entry $x] + $device_gap}]
    incr index
  }
}

proc dummy {name width length} {
  global x device_gap
  set x [expr {[draw_mos [mos_entry $name $width 1 vss vss vss $length] $x] + $device_gap}]
}

# ---- row --------------------------------------------------------------------
load bias_dac
box values 0 0 0 0
set x 0.0
set row_left $x

# PMOS in one NWell, the ntap strip under the vdd track and a second one
# above the row. Mdac_p and Mtail_p share the mirror's centre in 20 um
# fingers.
set x [expr {$x + $well_gap}]
set well_left $x
set widest 0
foreach {name up} {xmdac_p_1 ndac xmtail_p_1 ntail_source xmtail_p_2 ntail_source xmdac_p_2 ndac} {
  set x [draw_mos [mos_entry $name 20 1 $up ndac vdd 1 pmos] $x]
  set x [expr {$x + $group_gap}]
}
draw_group {xmbias_p xmcas_p xmrcas_p xmhold_source xmrcas_switch xmhold_switch
            xmhold_drain_1 xmhold_tail_p xmhold_tail_n xmhold_drain_2 xmcopy xminverter_p}
set well_tie [expr {$widest / 2.0 + 0.9}]
set well [list [expr {$well_left - $well_margin}] [expr {$vdd_center - 0.5}] \
              [expr {$x + $well_margin}] [expr {$well_tie + 0.7}]]
rect nwell {*}$well
set x [expr {$x + $well_gap}]
set nmos_left $x

draw_group {xminverter_n xmtail_off xmhold_load xmhold_out xmcas_drop xmcas_gate
            xmb_cascode xmcascode_bias}
set x [expr {$x + $group_gap}]
draw_group {xmswitch4 xmswitch3 xmswitch2 xmswitch1 xmswitch0
            xmswitch_comparator xmswitch_string}
set x [expr {$x + $group_gap}]

# unit sinks and their cascodes
set halves {}
foreach {kind count} $unit_counts {
  if {$kind eq "b0"} { continue }
  if {$count % 2} { error "unit count of $kind must be even" }
  lappend halves $kind [expr {$count / 2}]
}
set half [spread $halves]
set unit_order [concat $half b0 [lreverse $half]]
set unit_entries {}
set cascode_entries {}
foreach kind [dict keys $unit_counts] {
  dict set unit_entries $kind [list [dict get $unit_names $kind] $unit_width 1 \
      [dict get $unit_drains $kind] iref vss $unit_length]
  dict set cascode_entries $kind [list [dict get $cascode_names $kind] \
      [dict get $cascode_widths $kind] 1 [dict get $cascode_drains $kind] vcn \
      [dict get $unit_drains $kind] $cascode_length]
}
dummy xdummy_sink_left $unit_width $unit_length
set unit_left $x
draw_units $unit_order $unit_entries
set unit_right [expr {$x - $device_gap}]
dummy xdummy_sink_right $unit_width $unit_length
set x [expr {$x - $device_gap + $group_gap}]

set cascode_half [spread {r 2 b4 4 b3 2 b2 1}]
set cascode_order [concat $cascode_half b1 b0 [lreverse $cascode_half]]
draw_units $cascode_order $cascode_entries
set x [expr {$x - $device_gap + $group_gap}]

draw_group {xmsink_base xmsink_base_end xmcascode_base xmsink_comparator xmcascode_comparator
            xmsink_string xmcascode_string}
set x [expr {$x + $group_gap}]

# tail switch, then the tail mirror between dummies, open in the middle
draw_group {xmtail_switch}
set x [expr {$x + $group_gap}]
set tail_entries [dict create \
    p [list xmtail_sink_p $tail_width 1 tail_p ntail vss $tail_length] \
    n [list xmtail_sink_n $tail_width 1 tail_n ntail vss $tail_length] \
    d [list xmtail_diode $diode_width 1 ntail_drain ntail vss $tail_length]]
set swapped [lmap kind [lreverse $tail_half] {string map {p n n p} $kind}]
set tail_order [concat $tail_half $swapped]
dummy xdummy_tail_left $tail_width $tail_length
set tail_left $x
draw_units $tail_order $tail_entries $tail_gap
set tail_right [expr {$x - $device_gap}]
dummy xdummy_tail_right $tail_width $tail_length
set x [expr {$x - $device_gap + $group_gap}]

# Rcopy: segments joined alternately at their upper and lower pads
set x [expr {$x + $resistor_gap}]
for {set segment 1} {$segment <= $copy_segments} {incr segment} {
  set pad [draw_rppd xrcopy_$segment $copy_width $copy_length $x]
  set centre [expr {$x + $copy_width / 2.0}]
  if {$segment == 1} { stub vdd $centre $pad bottom }
  if {$segment == $copy_segments} {
    stub ncopy $centre [expr {$segment % 2 ? -$pad : $pad}] bottom
  } else {
    set link_y [expr {$segment % 2 ? -$pad : $pad}]
    set next [expr {$centre + $copy_width + $resistor_gap}]
    rect m1 [expr {$centre - 0.5}] [expr {$link_y - 0.25}] [expr {$next + 0.5}] [expr {$link_y + 0.25}]
  }
  set x [expr {$x + $copy_width + $resistor_gap}]
}
set row_right [expr {$x - $resistor_gap}]

# ---- substrate and well ties ------------------------------------------------
# pSD under the vss track from the NWell on and under the first track
# above the row, nSD in the NWell
tie_strip [expr {[lindex $well 0] + 0.5}] [expr {[lindex $well 2] - 0.5}] $vdd_center nsd

# The 20 um PMOS fingers reach past LU.a's 20 um from the lower strip, so
# the upper one is joined to vdd by a stub left of the first PMOS.
tie_strip [expr {[lindex $well 0] + 0.5}] [expr {[lindex $well 2] - 0.5}] $well_tie nsd
rect m2 [expr {[lindex $well 0]}] [expr {$well_tie - 0.2}] \
    [expr {[lindex $well 2] - 0.5}] [expr {$well_tie + 0.2}]
stub vdd [expr {$well_left - 0.3}] $well_tie bottom
set tap_left [expr {[lindex $well 2] + 1.0}]
set tap_right [expr {$row_right + 0.5}]
tie_strip $tap_left $tap_right $tap_center
set track_start(vss) $tap_left
set track_start(vdd) [expr {[lindex $well 0] + 0.5}]

# ---- tracks -----------------------------------------------------------------
# Both supplies rise at the right end to their top tracks.
set riser_x [expr {$row_right + 1.5}]
foreach net {vdd vss} {
  set riser($net) $riser_x
  set track_end($net) $riser_x
  set riser_x [expr {$riser_x + 1.5}]
}

# ---- passives above the tracks ----------------------------------------------
# Placed once the tracks are laid, so their stubs are added then.
proc nets_on {side} {
  global stubs
  set nets {}
  foreach item $stubs {
    lassign $item net x y stub_side
    if {$stub_side eq $side && $net ni {vdd vss} && $net ni $nets} { lappend nets $net }
  }
  return $nets
}

# The passives' nets have lanes of their own at the top, reaching out to
# their stubs, which are placed once the tracks are laid.
set cap_pitch [expr {$decoupling + 12.0}]
set cap_left [expr {$unit_left + 10.0}]
set bias_centre [expr {$cap_left + 2 * $cap_pitch + $bias_length / 2.0}]
set bias_pad [expr {$bias_length / 2.0 + 0.24}]
foreach {net x_at} [list vcn [expr {$bias_centre - $bias_pad}] \
                         vbias [expr {$cap_left + 4.0}] vcas [expr {$cap_left + $cap_pitch + 4.0}]] {
  set track_end($net) $x_at
}

set fixed_top {vbias vcas vcn vdd}
set packed_top [lmap net [nets_on top] {if {$net in $fixed_top} continue; set net}]
set top_order [concat vss [pack_lanes $packed_top top 1.5] $fixed_top]
set bottom_order [concat vss vdd [pack_lanes [nets_on bottom] bottom 1.5]]
lay_tracks [expr {$tap_center + $heavy_width / 2.0}]
if {abs($track(vdd,bottom) - $vdd_center) > 0.001} { error "vdd track moved off the ntap strip" }
foreach net {vdd vss} {
  stub $net $riser($net) $track($net,top) bottom
  stub $net $riser($net) $track($net,top) top
}
tie_strip [expr {$nmos_left - 0.5}] $tap_right $track(vss,top)

set base [expr {$top_edge + $lift}]

# Rcascode_bias along x, vcn end left, Metal2 over its narrow pads
set bias_y [expr {$base + $bias_width / 2.0}]
set shift [place_group [list [list vcn [expr {$bias_centre - $bias_pad}] $bias_y top] \
                             [list vdd [expr {$bias_centre + $bias_pad}] $bias_y top]]]
set bias_centre [expr {$bias_centre + $shift}]
resistor xrcascode_bias $bias_width $bias_length $bias_centre $bias_y
foreach end {-1 1} {
  set pad_x [expr {$bias_centre + $end * $bias_pad}]
  rect m2 [expr {$pad_x - 0.3}] [expr {$bias_y - 0.25}] [expr {$pad_x + 0.3}] [expr {$bias_y + 0.25}]
}

# Decoupling capacitors: the top plate comes down on TopMetal1 to an island
# right of the cap's centre, the bottom plate on Metal5 to one left of it.
set island_bottom [expr {$base + 1.5}]
set island_top [expr {$island_bottom + 3.0}]
set cap_y [expr {$island_top + 1.0 + 0.6 + $decoupling / 2.0}]
proc decoupling_cap {name x top_net} {
  global decoupling island_bottom island_top cap_y
  set island_y [expr {($island_bottom + $island_top) / 2.0}]
  set shift [place_group [list [list $top_net [expr {$x + 4.0}] $island_y top] \
                             [list vss [expr {$x - 4.0}] $island_y top]]]
  set x [expr {$x + $shift}]
  mim_cap $name $decoupling $decoupling $x $cap_y
  set plate_low [expr {$cap_y - $decoupling / 2.0}]

  set tx [expr {$x + 4.0}]
  rect m6 [expr {$tx - 2.0}] [expr {$island_bottom - 0.5}] [expr {$tx + 2.0}] $plate_low
  foreach layer {m2 m3 m4 m5} {
    rect $layer [expr {$tx - 1.5}] $island_bottom [expr {$tx + 1.5}] $island_top
  }
  via_area via5 [expr {$tx - 1.3}] [expr {$island_bottom + 0.2}] \
      [expr {$tx + 1.3}] [expr {$island_top - 0.2}]
  via_area via4 [expr {$tx - 1.5}] $island_bottom [expr {$tx + 1.5}] $island_top
  via_area via3 [expr {$tx - 1.5}] $island_bottom [expr {$tx + 1.5}] $island_top

  set bx [expr {$x - 4.0}]
  rect m5 [expr {$bx - 1.5}] $island_bottom [expr {$bx + 1.5}] [expr {$plate_low - 0.6}]
  foreach layer {m2 m3 m4} {
    rect $layer [expr {$bx - 1.5}] $island_bottom [expr {$bx + 1.5}] $island_top
  }
  via_area via4 [expr {$bx - 1.5}] $island_bottom [expr {$bx + 1.5}] $island_top
  via_area via3 [expr {$bx - 1.5}] $island_bottom [expr {$bx + 1.5}] $island_top
  return $x
}
set cap_x [expr {$cap_left + $decoupling / 2.0}]
set cap_x [decoupling_cap xcbias $cap_x vbias]
set cap_x [decoupling_cap xccas [expr {$cap_x + $cap_pitch}] vcas]

# ---- source strap -----------------------------------------------------------
# The tails' few mA return on Metal4 from the unit arrays to the tail row,
# under 30 um wide so that it needs no slit, joined by Via3 to every source
# stub on the way. Under the tail row no other net's stub crosses, so
# Metal3 doubles the strap and Via2 joins it to the vss track along the row.
set strap_left   [expr {$unit_left - 2.0}]
set strap_right  [expr {$tail_right + 1.5}]
set strap_bottom $bottom_edge
set strap_top    [expr {$track(vss,bottom) + 2.0}]
set vss_top      [expr {$track(vss,bottom) + $track_w(vss,bottom) / 2.0}]
rect m4 $strap_left $strap_bottom $strap_right $strap_top
set plate_left  [expr {$tail_left - 1.5}]
set plate_right [expr {$tail_right + 1.5}]
foreach item $stubs {
  lassign $item net x y side
  if {$net ne "vss" || $side ne "bottom" || $x < $strap_left || $x > $plate_left} { continue }
  via via3 $x [expr {$track(vss,bottom) + 1.5}]
}
rect m3 $plate_left $strap_bottom $plate_right $vss_top
via_area via2 [expr {$plate_left + 0.2}] [expr {$track(vss,bottom) - $track_w(vss,bottom) / 2.0 + 0.1}] \
    [expr {$plate_right - 0.2}] [expr {$vss_top - 0.1}]
via_area via3 [expr {$plate_left + 0.2}] [expr {$strap_bottom + 0.2}] \
    [expr {$plate_right - 0.2}] [expr {$vss_top - 0.2}]

# ---- stubs, tracks and ports ------------------------------------------------
check_stubs
draw_tracks
paint_vias

# The tails' current enters and leaves between the tail halves, so both
# sides and the diode see the same drop along their tracks and the strap.
foreach net {tail_p tail_n} {
  set half_width [expr {$track_w($net,top) / 2.0}]
  set label_at($net) [list [expr {$middle_x - 0.25}] [expr {$track($net,top) - $half_width}] \
                          [expr {$middle_x + 0.25}] [expr {$track($net,top) + $half_width}]]
}
set port_y [expr {($strap_bottom + $track(vss,bottom)) / 2.0}]
set label_at(vss) [list [expr {$middle_x - 0.25}] [expr {$port_y - 0.25}] \
                       [expr {$middle_x + 0.25}] [expr {$port_y + 0.25}] metal4]
make_ports $port_order

# ---- output -----------------------------------------------------------------
select top cell
puts "bias_dac: [box values] um, [llength $unit_order] units, [llength $tail_order] tail units"
puts "bias_dac cascodes: $cascode_order"
puts "bias_dac units: $unit_order"
puts "bias_dac tails: $tail_order"
write_layout bias_dac
quit -noprompt
