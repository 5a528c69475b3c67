# ----------------------------------------------------------------------------
# ormeta.tcl          Assembles the drawn blocks and the routed SAR
# ----------------------------------------------------------------------------
# Run by Magic from build/layout/ormeta, after the blocks are drawn and the
# SAR's routed block is copied into build/ip.

# ---- floorplan --------------------------------------------------------------
set row_order     {input_bias band_switch lna_core comparator cal_ref bias_dac}
set block_gap     12.0    ;# between the blocks of the row
set buffer_pitch  14.0    ;# kit buffers, room for a strap either side
set buffer_stub   3.0     ;# pin to its stack, beyond the cell's edge
set rail_stub     8.0     ;# buffer rails to their stacks
set sar_stub      3.0     ;# SAR pins to their stacks, above the block
set channel_gap   10.0    ;# highest block to the first track
set track_width   2.2     ;# TopMetal1 and TopMetal2 straps
set track_pitch   4.0
set supply_width  6.0
set supply_pitch  10.0
set supplies      {vdd dvdd vss}

# Magic's via areas: at least the wiring minimum, cuts drawn inside
array set via_side {via1 0.3 via2 0.3 via3 0.3 via4 0.3 via5 0.8 via6 2.0}
array set via_name {metal1 via1 metal2 via2 metal3 via3 metal4 via4 metal5 via5 metal6 via6}
array set gds_key  {metal1 8/0 metal2 10/0 metal3 30/0 metal4 50/0 metal5 67/0 metal6 126/0 metal7 134/0}

set root [file normalize [file join [file dirname [info script]] ..]]
set top_cell ormeta
source [file join $root layout draw.tcl]
source [file join $root layout gds.tcl]
source [file join $root layout landing.tcl]
source [file join $root tools ip_netlist.tcl]

# ---- netlist ------------------------------------------------------------------
# Subcircuit ports and instances of a SPICE file
proc read_spice {path} {
  ip_netlist::circuits [ip_netlist::slurp $path]
}

proc ports_of {circuits cell} {
  if {![dict exists $circuits $cell]} { error "assembly: no subcircuit $cell" }
  dict get $circuits $cell ports
}

# Port to net of one instance
proc connections {circuits instance} {
  lassign $instance name cell nets
  set ports [ports_of $circuits $cell]
  if {[llength $ports] != [llength $nets]} {
    error "assembly: $name has [llength $nets] nets for the [llength $ports] ports of $cell"
  }
  set map [dict create]
  foreach port $ports net $nets { dict set map $port $net }
  return $map
}

proc instance {circuits cell name} {
  foreach item [dict get $circuits $cell instances] {
    if {[string equal -nocase [lindex $item 0] $name]} { return $item }
  }
  error "assembly: no instance $name in $cell"
}

set circuits [read_spice [file join $root spice ormeta.spice]]
set circuits [dict merge $circuits [read_spice [file join $root spice sar_cosim.spice]]]
foreach cell $row_order {
  set circuits [dict merge $circuits [read_spice [file join $root build xschem $cell.spice]]]
}
set kit_spice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
set circuits [dict merge $circuits [read_spice $kit_spice]]

# Nets of the analog level, named as on the top level where they leave it
set analog_up [connections $circuits [instance $circuits ormeta xanalog]]
proc top_net {net} {
  global analog_up
  expr {[dict exists $analog_up $net] ? [dict get $analog_up $net] : $net}
}

# ---- blocks of the row ----------------------------------------------------------
gds readonly true
gds warning none
set pins {}
set x_cursor 0.0
set row_top 0.0
set taken {}
foreach cell $row_order {
  gds read [file join $root build layout $cell.gds]
  load $cell
  select top cell
  lassign [box values] bx1 by1 bx2 by2
  set dx [expr {$x_cursor - $bx1}]
  set dy [expr {-$by1}]
  load $top_cell
  place $cell x$cell $dx $dy
  set row_top [expr {max($row_top, $by2 + $dy)}]
  set x_cursor [expr {$x_cursor + ($bx2 - $bx1) + $block_gap}]

  # Flat metal of the block, to find a clear stack above each pin
  set keys {}
  foreach layer [array names gds_key] { lappend keys $gds_key($layer) }
  lassign [gds::layers [file join $root build layout $cell.gds] $keys $cell] dbu flat
  set shapes [dict create]
  foreach layer [array names gds_key] {
    set list {}
    if {[dict exists $flat $gds_key($layer)]} {
      foreach shape [dict get $flat $gds_key($layer)] {
        lassign $shape x1 y1 x2 y2
        lappend list [list [expr {$x1 * $dbu}] [expr {$y1 * $dbu}] [expr {$x2 * $dbu}] [expr {$y2 * $dbu}]]
      }
    }
    dict set shapes $layer $list
  }

  set nets [connections $circuits [lindex [lsearch -inline -index 1 -all [dict get $circuits ormeta_analog instances] $cell] 0]]
  set channel [open [file join $root build layout $cell $cell.pins] r]
  foreach line [split [string trim [read $channel]] \n] {
    lassign $line port layer x1 y1 x2 y2
    set label [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    set holder [landing::holder [dict get $shapes $layer] {*}$label]
    set local_taken {}
    foreach x $taken { lappend local_taken [expr {$x - $dx}] }
    lassign [landing::find $shapes $layer $holder $label $local_taken] lx ly stub tx ty
    lappend taken [expr {$tx + $dx}]
    if {$stub ne ""} {
      lassign $stub sx1 sy1 sx2 sy2
      rect $layer [expr {$sx1 + $dx}] [expr {$sy1 + $dy}] [expr {$sx2 + $dx}] [expr {$sy2 + $dy}]
    }

    # Later stacks keep clear of this one
    dict for {upper added} [landing::shapes_of $layer $lx $ly $tx $ty $stub] {
      dict set shapes $upper [concat [dict get $shapes $upper] $added]
    }
    lappend pins [list [top_net [dict get $nets $port]] $layer \
                      [expr {$lx + $dx}] [expr {$ly + $dy}] [expr {$tx + $dx}] [expr {$ty + $dy}]]
  }
  close $channel
}

# ---- kit buffers ----------------------------------------------------------------
# Pin rectangles of the kit's cells from its LEF
proc lef_pins {path cell} {
  set channel [open $path r]
  set text [read $channel]
  close $channel
  set start [string first "MACRO $cell\n" $text]
  set end [string first "END $cell\n" $text $start]
  if {$start < 0 || $end < 0} { error "assembly: $cell is not in $path" }
  set result [dict create]
  set pin ""
  foreach line [split [string range $text $start $end] \n] {
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
      SIZE { dict set result size [list [lindex $words 1] [lindex $words 3]] }
      PIN  { set pin [lindex $words 1] }
      END  { if {[lindex $words 1] eq $pin} { set pin "" } }
      RECT { if {$pin ne ""} { dict lappend result $pin [lrange $words 1 4] } }
      OBS  { set pin "" }
    }
  }
  return $result
}

proc widest {rectangles} {
  set best ""
  set area 0.0
  foreach shape $rectangles {
    lassign $shape x1 y1 x2 y2
    set size [expr {min($x2 - $x1, $y2 - $y1)}]
    if {$size > $area} { set best $shape; set area $size }
  }
  return $best
}

set kit_lef [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
gds read [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
set driver_nets [connections $circuits [instance $circuits ormeta_analog xdrivers]]
set buffers [dict get $circuits sar_drivers instances]
set row_left [expr {$x_cursor + $rail_stub}]
set buffer_y 10.0
set x $row_left
load $top_cell
foreach item $buffers {
  lassign $item name cell nets
  set map [connections $circuits $item]
  set geometry [lef_pins $kit_lef $cell]
  place $cell [string tolower $name] $x $buffer_y
  lassign [dict get $geometry size] width height
  set a [widest [dict get $geometry A]]
  set out [widest [dict get $geometry X]]
  foreach {pin shape other} [list A $a $out X $out $a] {
    lassign $shape x1 y1 x2 y2
    set px [expr {$x + ($x1 + $x2) / 2.0}]
    set py [expr {$buffer_y + ($y1 + $y2) / 2.0}]
    set ox [expr {$x + ([lindex $other 0] + [lindex $other 2]) / 2.0}]
    set sx [expr {$px < $ox ? $x - $buffer_stub : $x + $width + $buffer_stub}]
    via_area via1 [expr {$px - 0.15}] [expr {$py - 0.15}] [expr {$px + 0.15}] [expr {$py + 0.15}]
    rect metal2 [expr {min($px, $sx) - 0.3}] [expr {$py - 0.3}] [expr {max($px, $sx) + 0.3}] [expr {$py + 0.3}]
    set net [top_net [dict get $driver_nets [dict get $map $pin]]]
    lappend pins [list $net metal2 $sx $py $sx $py]
    lappend taken $sx
  }
  set x [expr {$x + $buffer_pitch}]
}
set row_right [expr {$x - $buffer_pitch + 2.4}]

# Rails joined along the row, each to its supply at one end
foreach {rail y side} [list vss 0.0 left dvdd 3.78 right] {
  set x1 [expr {$row_left - $rail_stub}]
  set x2 [expr {$row_right + $rail_stub}]
  rect metal1 $x1 [expr {$buffer_y + $y - 0.22}] $x2 [expr {$buffer_y + $y + 0.22}]
  set sx [expr {$side eq "left" ? $x1 + 0.4 : $x2 - 0.4}]
  rect metal1 [expr {$sx - 0.4}] [expr {$buffer_y + $y - 0.4}] [expr {$sx + 0.4}] [expr {$buffer_y + $y + 0.4}]
  lappend pins [list [top_net $rail] metal1 $sx [expr {$buffer_y + $y}] $sx [expr {$buffer_y + $y}]]
  lappend taken $sx
}
set x_cursor [expr {$row_right + $rail_stub + $block_gap}]

# ---- SAR ------------------------------------------------------------------------
# Its pins sit on the top edge (flow settings), each carried up on its own
# layer to a stack clear of the block.
set sar_def [file join $root build ip sar.def]
set channel [open $sar_def r]
set def [read $channel]
close $channel
if {![regexp {DIEAREA \( (\d+) (\d+) \) \( (\d+) (\d+) \)} $def -> dx1 dy1 dx2 dy2]} {
  error "assembly: no DIEAREA in $sar_def"
}
set sar_x $x_cursor
set sar_top [expr {($dy2 - $dy1) / 1000.0}]
set row_top [expr {max($row_top, $sar_top)}]
set sar_up [connections $circuits [instance $circuits ormeta xsar]]
set sar_names {}
foreach port [ports_of $circuits sar_core] {
  if {[regexp {^code_r(\d)$} $port -> bit]} {
    dict set sar_names "code\[$bit\]" $port
  } elseif {[regexp {^(.*)_r$} $port -> base]} {
    dict set sar_names $base $port
  } elseif {$port ni {dvdd vss}} {
    dict set sar_names $port $port
  }
}
set found 0
foreach {-> name layer px1 py1 px2 py2 x y} [regexp -all -inline -- \
    {- (\S+) \+ NET \S+ \+ DIRECTION \S+ \+ USE SIGNAL\s+\+ PORT\s+\+ LAYER (Metal\d) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)\s+\+ PLACED \( (\d+) (\d+) \)} $def] {
  if {![dict exists $sar_names $name]} { error "assembly: SAR pin $name is not a port of sar_core" }
  if {$layer ne "Metal2" || $y + $py2 != $dy2} { error "assembly: SAR pin $name is not on the top edge in Metal2" }
  set px [expr {$sar_x + $x / 1000.0}]
  set top [expr {$sar_top + $sar_stub}]
  rect metal2 [expr {$px - 0.1}] [expr {$sar_top - 0.3}] [expr {$px + 0.1}] $top
  rect metal2 [expr {$px - 0.3}] [expr {$top - 0.3}] [expr {$px + 0.3}] [expr {$top + 0.3}]
  lappend pins [list [dict get $sar_up [dict get $sar_names $name]] metal2 $px $top $px $top]
  lappend taken $px
  incr found
}
if {$found != [dict size $sar_names]} {
  error "assembly: $found of [dict size $sar_names] SAR pins found in $sar_def"
}
gds read [file join $root build ip sar.gds]
load $top_cell
place sar xsar $sar_x 0

# Supply rings: VDD from its TopMetal2 ring's top edge, VSS from its
# TopMetal1 stripe, carried past the VDD ring and out of the block.
foreach {supply net} {VDD dvdd VSS vss} {
  if {![regexp -- "- $supply \\+ NET $supply .*?FIXED \\( (\\d+) (\\d+) \\)" $def -> ox oy]} {
    error "assembly: no $supply ring in $sar_def"
  }
  regexp -- "- $supply \\+ NET $supply (.*?)FIXED" $def -> ring
  set best ""
  foreach {-> layer x1 y1 x2 y2} [regexp -all -inline {LAYER (TopMetal\d) \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} $ring] {
    set y_top [expr {($oy + $y2) / 1000.0}]
    if {$supply eq "VDD" && $layer eq "TopMetal2" && ($best eq "" || $y_top > [lindex $best 3])} {
      set best [list metal7 [expr {$sar_x + ($ox + $x1) / 1000.0}] [expr {($oy + $y1) / 1000.0}] $y_top [expr {$sar_x + ($ox + $x2) / 1000.0}]]
    }
    if {$supply eq "VSS" && $layer eq "TopMetal1" && ($best eq "" || $x1 > [lindex $best 5])} {
      set best [list metal6 [expr {$sar_x + ($ox + $x1) / 1000.0}] [expr {($oy + $y1) / 1000.0}] $y_top [expr {$sar_x + ($ox + $x2) / 1000.0}] $x1]
    }
  }
  if {$best eq ""} { error "assembly: no ring shape for $supply in $sar_def" }
  lassign $best layer x1 y1 y2 x2
  set px [expr {($x1 + $x2) / 2.0}]
  if {$layer eq "metal6"} {
    set top [expr {$sar_top + $sar_stub}]
    rect metal6 $x1 [expr {$y2 - 1.0}] $x2 [expr {$top + 1.1}]
    lappend pins [list $net metal6 $px $top $px $top]
  } else {
    set px [expr {$x1 + 2.0}]
    while {[lsearch -exact [lmap other $taken {expr {abs($other - $px) < $landing::pitch}}] 1] >= 0} {
      set px [expr {$px + 0.5}]
    }
    lappend pins [list $net metal7 $px [expr {$y2 - 1.1}] $px [expr {$y2 - 1.1}]]
  }
  lappend taken $px
}

# ---- straps -----------------------------------------------------------------------
# One TopMetal1 track a net above the row, TopMetal2 straps down to each pin's
# stack. No block uses TopMetal2, and the SAR's pins are reached from above it.
set order {}
foreach pin $pins {
  lassign $pin net layer x y tx
  if {$net in $supplies} { continue }
  dict lappend centres $net $tx
}
set signal_nets [lsort -command {apply {{a b} {
  global centres
  set ma [tcl::mathfunc::min {*}[dict get $centres $a]]
  set mb [tcl::mathfunc::min {*}[dict get $centres $b]]
  expr {$ma < $mb ? -1 : ($ma > $mb ? 1 : 0)}
}}} [dict keys $centres]]

set y [expr {$row_top + $channel_gap + $track_width / 2.0}]
foreach net $signal_nets {
  set track_y($net) $y
  set track_half($net) [expr {$track_width / 2.0}]
  set y [expr {$y + $track_pitch}]
}
set y [expr {$y + $supply_pitch - $track_pitch}]
foreach net $supplies {
  set track_y($net) $y
  set track_half($net) [expr {$supply_width / 2.0}]
  set y [expr {$y + $supply_pitch}]
}

set half [expr {$track_width / 2.0}]
foreach pin $pins {
  lassign $pin net layer x y tx ty
  if {![info exists track_y($net)]} { error "assembly: no track for $net" }

  # Small pads up to Metal5 over the pin, a Metal5 jog to the top, and there
  # TopMetal1 under the strap
  set below $layer
  foreach upper [landing::lower $layer] {
    set side [dict get $landing::pad $upper]
    rect $upper [expr {$x - $side / 2.0}] [expr {$y - $side / 2.0}] [expr {$x + $side / 2.0}] [expr {$y + $side / 2.0}]
    set cut $via_side($via_name($below))
    via_area $via_name($below) [expr {$x - $cut / 2.0}] [expr {$y - $cut / 2.0}] [expr {$x + $cut / 2.0}] [expr {$y + $cut / 2.0}]
    set below $upper
  }
  if {$layer ni {metal6 metal7}} {
    foreach leg [landing::legs $x $y $tx $ty] { rect metal5 {*}$leg }
    set cut $via_side(via5)
    via_area via5 [expr {$tx - $cut / 2.0}] [expr {$ty - $cut / 2.0}] [expr {$tx + $cut / 2.0}] [expr {$ty + $cut / 2.0}]
    rect metal6 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$ty + $half}]
  }
  if {$layer ne "metal7"} {
    set cut $via_side(via6)
    via_area via6 [expr {$tx - $cut / 2.0}] [expr {$ty - $cut / 2.0}] [expr {$tx + $cut / 2.0}] [expr {$ty + $cut / 2.0}]
  }

  # Strap up to the track, and the track's via
  set track $track_y($net)
  rect metal7 [expr {$tx - $half}] [expr {$ty - $half}] [expr {$tx + $half}] [expr {$track + $track_half($net)}]
  set cut $via_side(via6)
  via_area via6 [expr {$tx - $cut / 2.0}] [expr {$track - $cut / 2.0}] [expr {$tx + $cut / 2.0}] [expr {$track + $cut / 2.0}]
  lappend reach($net) $tx
}

foreach net [array names track_y] {
  set xs $reach($net)
  set ty $track_y($net)
  set x1 [expr {[tcl::mathfunc::min {*}$xs] - $half}]
  set x2 [expr {[tcl::mathfunc::max {*}$xs] + $half}]
  rect metal6 $x1 [expr {$ty - $track_half($net)}] $x2 [expr {$ty + $track_half($net)}]
  set track_left($net) $x1
}

# ---- pins of the IP -------------------------------------------------------------
# Each on its track's left end, on TopMetal1
set port_order [ports_of $circuits ormeta]
foreach net $port_order {
  if {![info exists track_y($net)]} { error "assembly: the IP's pin $net reaches no block" }
  set x1 $track_left($net)
  set ty $track_y($net)
  set label_at($net) [list $x1 [expr {$ty - 1.0}] [expr {$x1 + 2.0}] [expr {$ty + 1.0}] metal6]
}

# ---- output -------------------------------------------------------------------
paint_vias
make_ports $port_order
select top cell
puts "ormeta: [box values] um"
write_layout ormeta
quit -noprompt
