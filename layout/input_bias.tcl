# ----------------------------------------------------------------------------
# input_bias.tcl      Draws input_bias from the kit's device generators
# ----------------------------------------------------------------------------

# ---- sizes ------------------------------------------------------------------
set cap_side          60      ;# Cdc, 5.4 pF, 12 ohm at 2.44 GHz
set resistor_width    0.5     ;# Rbias, 20.8 kohm
set resistor_length   40

# ---- drawing rules ----------------------------------------------------------
set resistor_gap      3.0     ;# from the bottom plate's edge
set island_side       3.0     ;# Rbias's via stack up to TopMetal1
set strap_width       4.0     ;# TopMetal1 from the stack to the top plate
set tie_length        5.0

set port_order {pad g vbias vss}

# ---- helpers ----------------------------------------------------------------
set top_cell input_bias
source [file join [file dirname [info script]] draw.tcl]

load input_bias
box values 0 0 0 0

# ---- DC block ---------------------------------------------------------------
# The bottom plate is pad, so the plate's capacitance to the substrate sits
# on the port that the 50 ohm source drives, not on M1's gate.
mim_cap xcdc $cap_side $cap_side 0 0
set plate_edge [expr {$cap_side / 2.0 + 0.6}]
set label_at(pad) [list [expr {-$plate_edge}] -1.0 [expr {-$plate_edge + 2.0}] 1.0 metal5]
set label_at(g) [list -1.0 -1.0 1.0 1.0 metal6]

# ---- gate bias resistor -------------------------------------------------------
# Rbias stands beside the cap; its upper pad climbs to TopMetal1 and joins
# the top plate by a short strap.
set x [expr {$plate_edge + $resistor_gap}]
set pad [draw_rppd xrbias $resistor_width $resistor_length $x 0]
set xc [expr {$x + $resistor_width / 2.0}]
set half [expr {$island_side / 2.0}]
set island_left [expr {$xc - $half}]
set island_right [expr {$xc + $half}]
if {$island_left - $plate_edge < 1.0} { error "Rbias's stack is too near the bottom plate" }
stack $island_left [expr {$pad - $half}] $island_right [expr {$pad + $half}]
via_area via5 [expr {$island_left + 0.2}] [expr {$pad - $half + 0.2}] \
    [expr {$island_right - 0.2}] [expr {$pad + $half - 0.2}]
rect m6 [expr {$cap_side / 2.0 - 1.0}] [expr {$pad - $strap_width / 2.0}] \
    [expr {$island_right + 0.5}] [expr {$pad + $strap_width / 2.0}]
rect m6 [expr {$island_left - 0.5}] [expr {$pad - $half - 0.5}] \
    [expr {$island_right + 0.5}] [expr {$pad + $half + 0.5}]
set label_at(vbias) [list [expr {$xc - 0.25}] [expr {-$pad - 0.3}] \
                         [expr {$xc + 0.25}] [expr {-$pad + 0.3}]]

# ---- substrate tie ----------------------------------------------------------
# Beside Rbias's lower end, where it takes the substrate to vss
set tie_y [expr {-$pad - 1.5}]
set tie_left [expr {$xc - $tie_length / 2.0}]
set tie_right [expr {$xc + $tie_length / 2.0}]
tie_strip $tie_left $tie_right $tie_y
rect m2 $tie_left [expr {$tie_y - 0.25}] $tie_right [expr {$tie_y + 0.25}]
set label_at(vss) [list $tie_left [expr {$tie_y - 0.25}] [expr {$tie_left + 0.5}] [expr {$tie_y + 0.25}]]

# ---- ports ------------------------------------------------------------------
paint_vias
make_ports $port_order

# ---- output -----------------------------------------------------------------
select top cell
puts "input_bias: [box values] um"
write_layout input_bias
quit -noprompt
