Comparator input-referred offset by a slow ramp, schematic
* ----------------------------------------------------------------------------
* comparator.sp       Comparator offset across 60 strobes, schematic
* ----------------------------------------------------------------------------

* The offset row is the schematic's, so the deck reads a copy of the
* comparator's netlist under another name, which the drawn cell's
* extracted netlist does not replace.
.include $ROOT/build/xschem/comparator_schematic.spice

Xdut     out_p ref_p out_n ref_n clk cal_en icmp cmp vdd 0 comparator_schematic

.include comparator_ramp.inc
.end
