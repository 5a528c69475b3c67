# ----------------------------------------------------------------------------
# band_switch.tcl     Draws band_switch from the kit's device generators
# ----------------------------------------------------------------------------

# ---- sizes ------------------------------------------------------------------
set length            0.13
set switch_width      5       ;# Msw finger; 24 make 120 um, 7 ohm at slow_hot
set switch_fingers    24
set cap_width         15      ;# Cband, 470 fF
set cap_length        21
set resistor_width    0.5     ;# Rbleed and Rgate, about 10 kohm each
set resistor_length   20

# ---- drawing rules ----------------------------------------------------------
set pitch             0.51    ;# generator finger pitch
set resistor_gap      1.2
set track_gap         0.5     ;# over the 0.24 um wide-metal space
set rf_gap            1.5     ;# beside plate and src
set track_width       0.8
set heavy_width       1.2
set top_base          4.2     ;# lower edge of the first track above the row
set tap_center       -3.3     ;# substrate tie strip under the row
set stack_width       6.0     ;# plate riser from its track to Metal5

set heavy_nets   {vss src plate}
set rf_nets      {plate src}
set top_order    {gate plate}
set bottom_order {vss src}
set port_order   {g src band vss}

# ---- helpers ----------------------------------------------------------------
set top_cell band_switch
source [file join [file dirname [info script]] draw.tcl]
lay_tracks [expr {$tap_center + $heavy_width / 2.0}]

# ---- switch -----------------------------------------------------------------
load band_switch
box values 0 0 0 0

set row_right [draw_mos [mos_entry xmsw $switch_width $switch_fingers plate gate src] 0.0]
tie_strip -0.5 [expr {$row_right + 0.5}] $tap_center
set track_start(vss) -0.5
set track_end(vss) [expr {$row_right + 0.5}]

# ---- resistors --------------------------------------------------------------
# Both stand across the track band with their pads beyond its edges, so
# that no track meets a pad.
set resistor_y [expr {($top_edge + $bottom_edge) / 2.0}]
set x [expr {$row_right + 3.0}]
set pad [draw_rppd xrbleed $resistor_width $resistor_length $x $resistor_y]
if {$resistor_y + $pad - 0.5 < $top_edge || $resistor_y - $pad + 0.5 > $bottom_edge} {
  error "resistor pads reach the tracks"
}
set xc [expr {$x + $resistor_width / 2.0}]
stub plate $xc [expr {$resistor_y + $pad}] top
stub src $xc [expr {$resistor_y - $pad}] bottom

set x [expr {$x + $resistor_width + $resistor_gap}]
draw_rppd xrgate $resistor_width $resistor_length $x $resistor_y
set xc [expr {$x + $resistor_width / 2.0}]
stub gate $xc [expr {$resistor_y + $pad}] top
set band_y [expr {$resistor_y - $pad}]
set label_at(band) [list [expr {$xc - 0.25}] [expr {$band_y - 0.3}] \
                        [expr {$xc + 0.25}] [expr {$band_y + 0.3}]]

# ---- band capacitor -----------------------------------------------------------
# Centred over the switch. Its bottom plate reaches the plate track through
# a stack as wide as the cap's middle, which keeps the plate's series
# resistance to a fraction of an ohm.
set cap_x [expr {$row_right / 2.0}]
set plate_low [expr {$track(plate,top) - $track_w(plate,top) / 2.0}]
set stack_top [expr {$plate_low + 3.0}]
stack [expr {$cap_x - $stack_width / 2.0}] $plate_low \
    [expr {$cap_x + $stack_width / 2.0}] $stack_top
set cap_y [expr {$stack_top + $cap_length / 2.0 + 0.6}]
mim_cap xcband $cap_width $cap_length $cap_x $cap_y
set label_at(g) [list [expr {$cap_x - 1.0}] [expr {$cap_y - 1.0}] \
                     [expr {$cap_x + 1.0}] [expr {$cap_y + 1.0}] metal6]

# ---- stubs, tracks and ports --------------------------------------------------
draw_tracks
paint_vias
make_ports $port_order

# ---- output -----------------------------------------------------------------
select top cell
puts "band_switch: [box values] um"
write_layout band_switch
quit -noprompt
