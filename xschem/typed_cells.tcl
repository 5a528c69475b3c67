# ----------------------------------------------------------------------------
# typed_cells.tcl     Types out the regular leaf schematics
# ----------------------------------------------------------------------------
# Run with tclsh from the xschem folder. Each device gets a label on every
# pin, so the schematics are regular grids without drawn wires.

set header "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}"

# ---- pin offsets per symbol -------------------------------------------------
set pins(nmos) {D 20 -30 G -20 0 S 20 30 B 20 0}
set pins(pmos) {D 20 30 G -20 0 S 20 -30 B 20 0}
set pins(res)  {P 0 -30 M 0 30}
set pins(cap)  {c0 0 -30 c1 0 30}
set symbol(nmos) sg13g2_pr/sg13_lv_nmos.sym
set symbol(pmos) sg13g2_pr/sg13_lv_pmos.sym
set symbol(res)  sg13g2_pr/rppd.sym
set symbol(cap)  sg13g2_pr/cap_cmim.sym
set symbol(wire) sg13g2_pr/cap_cpara.sym
set pins(wire) $pins(cap)

proc label {x y net} {
  return "C {lab_pin.sym} $x $y 0 0 {name=l_${x}_${y} sig_type=std_logic lab=$net}"
}

# ---- one schematic ----------------------------------------------------------
# ports: {direction net ...}, devices: {kind name attributes {net ...} note}
proc write_cell {file title ports devices} {
  global header pins symbol
  set out [open $file w]
  puts $out $header
  set rule [string repeat - 76]
  puts $out "T {* $rule\n* [format %-19s [file tail $file]] $title\n* $rule} 0 -260 0 0 0.3 0.3 {}"
  set x 0
  foreach {direction net} $ports {
    puts $out "C {devices/$direction.sym} $x -120 0 0 {name=p_$net lab=$net}"
    incr x 120
  }
  set index 0
  foreach device $devices {
    lassign $device kind name attributes nets note
    set x [expr {($index % 8) * 320}]
    set y [expr {($index / 8) * 260 + 60}]
    if {$kind eq "wire"} {
      puts $out "C {$symbol($kind)} $x $y 0 0 {name=$name model=cparasitic $attributes spiceprefix=X}"
    } elseif {$kind eq "res"} {
      puts $out "C {$symbol($kind)} $x $y 0 0 {name=$name model=rppd body=vss $attributes b=0 m=1 spiceprefix=X}"
    } elseif {$kind eq "cap"} {
      puts $out "C {$symbol($kind)} $x $y 0 0 {name=$name model=cap_cmim $attributes m=1 spiceprefix=X}"
    } else {
      puts $out "C {$symbol($kind)} $x $y 0 0 {name=$name model=sg13_lv_$kind $attributes m=1 spiceprefix=X}"
    }
    foreach {pin dx dy} $pins($kind) net $nets {
      puts $out [label [expr {$x + $dx}] [expr {$y + $dy}] $net]
    }
    if {$note ne ""} {
      puts $out "T {$note} [expr {$x - 60}] [expr {$y + 50}] 0 0 0.2 0.2 {}"
    }
    incr index
  }
  close $out
}

# ---- device helpers ---------------------------------------------------------
proc nmos {name w l ng d g s {note ""}} { list nmos $name "w=$w l=$l ng=$ng" [list $d $g $s vss] $note }
proc pmos {name w l ng d g s {note ""}} { list pmos $name "w=$w l=$l ng=$ng" [list $d $g $s vdd] $note }
proc rppd {name w l p m {note ""}} { list res $name "w=$w l=$l" [list $p $m] $note }
proc cmim {name w l p m {note ""}} { list cap $name "w=$w l=$l" [list $p $m] $note }
proc wire {net c {rail vss}} { list wire Cw_$net "C=$c" [list $net $rail] "" }
proc um {value} { return [format %gu $value] }

# ---- bias_dac ---------------------------------------------------------------
set unit_w 4;  set unit_l 1u;  set cascode_l 0.5u
set pmos_w 10; set pmos_l 1u
set devices {}
lappend devices [nmos Mreference [um [expr {8*$unit_w}]] $unit_l 8 nref iref vss "8 DAC units carry iref, 6.25 uA each"]
lappend devices [nmos Mreference_cascode [um [expr {8*$unit_w}]] $cascode_l 4 iref vcn nref]
lappend devices [rppd Rcascode_bias 0.5u 40u vdd vcn "about 10 uA into the cascode bias diode"]
lappend devices [nmos Mcascode_bias 1u 2u 1 vcn vcn vss "long and narrow so vcn clears the sinks"]
foreach bit {4 3 2 1 0} {
  set fingers [expr {1 << $bit}]
  set switch_w [expr {$bit >= 2 ? (1 << ($bit - 2)) * 4 : (1 << $bit)}]
  set switch_ng [expr {$bit == 4 ? 2 : 1}]
  set cascode_ng [expr {$bit >= 1 ? $fingers / 2 : 1}]
  lappend devices [nmos Msink$bit [um [expr {$fingers*$unit_w}]] $unit_l $fingers nsink$bit iref vss]
  lappend devices [nmos Mcascode$bit [um [expr {$fingers*$unit_w}]] $cascode_l $cascode_ng nswitch$bit vcn nsink$bit]
  lappend devices [nmos Mswitch$bit [um $switch_w] 0.13u $switch_ng ndac code$bit nswitch$bit]
}
# Every sink that is ratioed to Mreference keeps its 4 um finger, since a
# wider finger moves the ratio by a few percent; the base sink is drawn as
# ten such fingers and one of 2 um.
lappend devices [nmos Msink_base 42u $unit_l 11 nsink_base iref vss "10.5 units set code 0 at 0.45 of typical"]
lappend devices [nmos Mcascode_base 42u $cascode_l 2 ndac vcn nsink_base]
lappend devices [nmos Msink_comparator [um [expr {8*$unit_w}]] $unit_l 8 nsink_comparator iref vss "50 uA comparator bias"]
lappend devices [nmos Mcascode_comparator [um [expr {8*$unit_w}]] $cascode_l 2 nswitch_comparator vcn nsink_comparator]
lappend devices [nmos Mswitch_comparator 4u 0.13u 1 icmp cal_en nswitch_comparator]
lappend devices [nmos Msink_string [um [expr {2*$unit_w}]] $unit_l 2 nsink_string iref vss "12.5 uA, the one current of the cal_ref string"]
lappend devices [nmos Mcascode_string [um [expr {2*$unit_w}]] $cascode_l 1 nswitch_string vcn nsink_string]
lappend devices [nmos Mswitch_string 1u 0.13u 1 vstring cal_en nswitch_string]
for {set index 1} {$index <= 29} {incr index} {
  set from [expr {$index == 1 ? "vdd" : "ncopy_[expr {$index - 1}]"}]
  set next [expr {$index == 29 ? "ncopy" : "ncopy_$index"}]
  set note [expr {$index == 1 ? "29 x 500 ohm, copy of the string above its source" : ""}]
  lappend devices [rppd Rcopy_$index 2u 3.6u $from $next $note]
}
lappend devices [pmos Mcopy 8u 0.5u 1 vstring vstring ncopy "copy of the string's source, its gate drives it"]
lappend devices [pmos Mdac_p [um [expr {4*$pmos_w}]] $pmos_l 2 ndac ndac vdd "return mirror diode"]
lappend devices [pmos Mbias_p [um [expr {16*$pmos_w}]] $pmos_l 8 vbias ndac vdd "1:4, Mb at 1:5 of M1 takes 4 DAC currents"]
lappend devices [pmos Mcas_p [um [expr {4*$pmos_w}]] $pmos_l 2 vcas ndac vdd]
lappend devices [pmos Mtail_p [um [expr {4*$pmos_w}]] $pmos_l 2 ntail_source ndac vdd]
lappend devices [nmos Mtail_switch 10u 0.13u 1 ntail_source cal_en ntail_drain "NMOS, so Mtail_p keeps the Vds of Mdac_p"]
lappend devices [pmos Mrcas_p [um $pmos_w] $pmos_l 1 nrcas_source ndac vdd "a quarter of the DAC current"]
lappend devices [pmos Mrcas_switch 2u 0.13u 1 rcas cal_en_b nrcas_source]
lappend devices [nmos Mb_cascode 60u 0.13u 12 vbias vcas nmb "M2 scaled 1:5, holds Mb at M1 Vds"]
lappend devices [nmos Mcas_gate 15u 0.13u 3 vcas vcas ncas "M2 Vgs at M2 density"]
lappend devices [nmos Mcas_drop 2u 0.13u 1 ncas vcas vss "triode, sets M1 Vds near Vdsat + 70 mV"]
# The tail sinks and their diode share one finger width of 24 um, so the
# ratio is the finger count's. Tails widened alone, to 19.6 um on the same
# total width, raised the ratio by 1.5 % and moved the replica one code.
lappend devices [nmos Mtail_diode 192u $cascode_l 8 ntail_drain ntail vss "wide, tails saturate near 0.1 V"]
lappend devices [nmos Mtail_sink_p 1176u $cascode_l 49 tail_p ntail vss "6 DAC currents for 24 of M1's 80 fingers, and half the rcas current"]
lappend devices [nmos Mtail_sink_n 1176u $cascode_l 49 tail_n ntail vss]
lappend devices [nmos Minverter_n 1u 0.13u 1 cal_en_b cal_en vss]
lappend devices [pmos Minverter_p 2u 0.13u 1 cal_en_b cal_en vdd]

# The tail sinks run in weak inversion at 0.5 um, where their current moves
# about 1 % for 10 mV of drain voltage. A small amplifier drives the mirror's
# gate so that the diode's drain sits at the mean of the two tails. A series
# device cannot do it, because the gate sits below the tails at low codes
# and at fast_hot.
lappend devices [pmos Mhold_source 2.5u $pmos_l 1 nhold_source ndac vdd "a sixteenth of the DAC current, for over 50 degrees of phase margin"]
lappend devices [pmos Mhold_switch 2u 0.13u 1 nhold cal_en_b nhold_source]
lappend devices [pmos Mhold_drain_1 5u 1u 1 nhold_load ntail_drain nhold "long pair for a small offset"]
lappend devices [pmos Mhold_drain_2 5u 1u 1 nhold_load ntail_drain nhold]
lappend devices [pmos Mhold_tail_p 5u 1u 1 ntail tail_p nhold "one gate a tail, so the pair sees their mean"]
lappend devices [pmos Mhold_tail_n 5u 1u 1 ntail tail_n nhold]
lappend devices [nmos Mhold_load 4u 2u 1 nhold_load nhold_load vss "long, small offset from the load"]
lappend devices [nmos Mhold_out 4u 2u 1 ntail nhold_load vss]
lappend devices [nmos Mtail_off 1u 0.13u 1 ntail cal_en_b vss "holds the sinks off with calibration off"]
lappend devices [cmim Cbias 26u 26u vbias vss "1 pF, RF through Rbias stays off Mb"]
lappend devices [cmim Ccas 26u 26u vcas vss]
foreach {net c} {vbias 20f vcas 20f ndac 8f iref 5f vcn 5f tail_p 20f tail_n 20f rcas 5f icmp 10f vstring 5f nmb 10f
                 ntail 10f ntail_drain 5f} {
  lappend devices [wire $net $c]
}
write_cell bias_dac.sch "Bias mirror and 5-bit DAC, typed by typed_cells.tcl" {
  ipin iref ipin code4 ipin code3 ipin code2 ipin code1 ipin code0 ipin cal_en
  opin vbias opin vcas iopin nmb opin tail_p opin tail_n opin icmp
  opin rcas opin vstring iopin vdd iopin vss} $devices

# ---- lna_core: core, bias diode and replica pair ----------------------------
# The replica and Mb share the drawn cell with M1 so that their fingers can be
# interleaved among M1's. Every finger is its own instance, because the kit
# draws its length mismatch once an instance whatever the instance's size.
set replica_fingers 24
set lna_core_wire_loads 0
set devices {}
for {set index 1} {$index <= 16} {incr index} {
  set note [expr {$index == 1 ? "gm 40 mS at 2.9 mA, gm/Id 14, 16 x 5 fingers of 5u" : ""}]
  lappend devices [nmos M1_$index 25u 0.13u 5 d1 g src $note]
}
for {set index 1} {$index <= 16} {incr index} {
  set note [expr {$index == 1 ? "M1 finger, 16 of them: 1:5 to M1" : ""}]
  lappend devices [nmos Mb_$index 5u 0.13u 1 nmb vbias vss $note]
}
lappend devices [nmos M2 67.5u 0.13u 9 out vcas d1 "fixed part of the cascode, 67.5u of 300u on d1, 9 fingers of 7.5u"]
lappend devices [rppd RL 10u 4.2u vdd out "116 ohm, 19 dB ideal over Ls 0.75 nH"]
lappend devices [cmim Ccascode 52u 52u vcas vss "4 pF, vcas stays an RF ground"]
lappend devices [cmim Csupply 52u 52u vdd vss "4 pF local supply bypass"]
foreach side {p n} other {n p} {
  for {set finger 1} {$finger <= $replica_fingers} {incr finger} {
    set note [expr {$finger == 1 ? "M1 finger, $replica_fingers a side at M1 density" : ""}]
    lappend devices [nmos Minput_${side}$finger 5u 0.13u 1 ndrain_$side rin_$side rtail_$side $note]
  }
  lappend devices [nmos Mcascode_$side 480u 0.13u 48 rout_$other rcas ndrain_$side "a fifth of M2 density, low Vgs leaves the input its Vds at code 31"]
  for {set segment 1} {$segment <= 4} {incr segment} {
    set note [expr {$segment == 1 ? "4 x 550 ohm, A(1+y) near 1.7" : ""}]
    lappend devices [rppd Rload_${side}$segment 2u 4.0u vdd rout_$side $note]
  }
}
for {set segment 1} {$segment <= 4} {incr segment} {
  set note [expr {$segment == 1 ? "4 x 490 ohm bridge, y near 0.7" : ""}]
  lappend devices [rppd Rdegeneration_$segment 2u 3.51u rtail_p rtail_n $note]
}
lappend devices [rppd Rsense_p 1u 23u rtail_p rcs "common source sense"]
lappend devices [rppd Rsense_n 1u 23u rtail_n rcs]
lappend devices [nmos Mrcas_gate 7.5u 0.13u 2 rcas rcas nrcas "cascode gate one Vgs above the tails"]
lappend devices [nmos Mrcas_drop 0.5u 0.13u 1 nrcas rcas rcs "triode, holds the input Vds whatever the tails do"]

# Low-gain mode. The switched part of the cascode is drawn twice, with its
# drains to out and towards vdd, and exactly one copy is on, so the width on
# d1 and with it M1's current stay the same in both modes. Its gates are
# vcas through transmission gates, since a logic level would cut the
# cascode off, and each has its own RF ground. The vdd copy drains through
# Rdump, R_L scaled to its share, so that it sees the Vds of the out copy.
# Straight to vdd, its lower Vgs lifted d1 and M1's current by 1.6 %. Rdump
# loads it more than R_L loads M2, so M2 takes more than its width's share
# of the RF current, and M2 is sized for that.
lappend devices [nmos M2_out 232.5u 0.13u 31 out steer_out d1 "switched part to out, 31 fingers of 7.5u"]
lappend devices [nmos M2_vdd 232.5u 0.13u 31 dump steer_vdd d1 "switched part to vdd, about 0.31 of the RF current left on out"]
lappend devices [rppd Rdump 7.75u 4.2u vdd dump "R_L at 300/232.5, the drop of out in high-gain mode"]
lappend devices [cmim Csteer_out 36.5u 36.5u steer_out vss "2 pF, RF ground of the switched gates"]
lappend devices [cmim Csteer_vdd 36.5u 36.5u steer_vdd vss]
lappend devices [nmos Mpass_out_n 4u 0.13u 1 steer_out gain_hi vcas "transmission gates from vcas"]
lappend devices [pmos Mpass_out_p 8u 0.13u 2 steer_out gain_lo vcas]
lappend devices [nmos Mpass_vdd_n 4u 0.13u 1 steer_vdd gain_lo vcas]
lappend devices [pmos Mpass_vdd_p 8u 0.13u 2 steer_vdd gain_hi vcas]
lappend devices [nmos Mpull_out 2u 0.13u 1 steer_out gain_lo vss "holds the copy that is off at vss"]
lappend devices [nmos Mpull_vdd 2u 0.13u 1 steer_vdd gain_hi vss]
lappend devices [nmos Mmode_n 1u 0.13u 1 gain_hi gain_lo vss "mode inverter on vdd"]
lappend devices [pmos Mmode_p 2u 0.13u 1 gain_hi gain_lo vdd]
if {$lna_core_wire_loads} {
  foreach {net c} {g 15f d1 10f out 20f src 15f nmb 10f rout_p 10f rout_n 10f rtail_p 10f rtail_n 10f
                   rcas 3f ndrain_p 8f ndrain_n 8f} {
    lappend devices [wire $net $c]
  }
}
write_cell lna_core.sch "Cascode core, bias diode and replica pair, typed by typed_cells.tcl" {
  iopin g iopin src opin out ipin vcas ipin vbias iopin nmb ipin rin_p ipin rin_n
  opin rout_p opin rout_n iopin rtail_p iopin rtail_n ipin rcas ipin gain_lo iopin vdd iopin vss} $devices

# ---- cal_ref ----------------------------------------------------------------
# One current, set by one PMOS in the middle of the string, runs from vdd to
# a diode at the replica's density, so the ratio of target to step is a
# count of equal 500 ohm segments. The upper part hangs from vdd and puts the
# target taps beside the replica's outputs at balance. The lower part rests
# on the diode, so the replica's tails sit at a fixed height whatever the
# supply and the reference current, and the PMOS takes up the rest. Its gate
# comes from a copy of the upper part in bias_dac. Thirteen bottom segments
# lift the tails far enough for their sinks at code 31 at slow_hot_bcs, where
# the held tail ratio no longer takes a fifth off the tail current. A target
# of 15 segments on a step of 16 puts the typical code near the middle of the
# DAC's range.
set string {
  top     14 ref_hi  3.6u
  target  15 ref_lo  3.6u
  -        0 rin_hi  -
  step    16 rin_lo  3.6u
  bottom  13 nlevel  15u
}
set devices {}
set node vdd
foreach {name count tap length} $string {
  if {$name eq "-"} {
    lappend devices [pmos Mstring 8u 0.5u 2 rin_hi vstring ref_lo "the string's one current, 12.5 uA"]
    set node rin_hi
    continue
  }
  for {set index 1} {$index <= $count} {incr index} {
    set next [expr {$index == $count ? $tap : "n${tap}_$index"}]
    set ohms [expr {$length eq "3.6u" ? "500 ohm" : "2 kohm"}]
    set note [expr {$index == 1 ? "$count x $ohms, 2u wide" : ""}]
    lappend devices [rppd R${tap}_$index 2u $length $node $next $note]
    set node $next
  }
}
lappend devices [nmos Mlevel 2u 0.13u 1 nlevel nlevel vss "near a replica finger's density"]
foreach {name from_off from_on} {rin_p rin_hi rin_lo rin_n rin_lo rin_hi ref_p ref_hi ref_lo ref_n ref_lo ref_hi} {
  set note [expr {$name eq "rin_p" ? "transmission gates, swap reverses step and target" : ""}]
  lappend devices [nmos Mswap_${name}_n0 2u 0.13u 1 $name swap_b $from_off $note]
  lappend devices [pmos Mswap_${name}_p0 4u 0.13u 1 $name swap $from_off]
  lappend devices [nmos Mswap_${name}_n1 2u 0.13u 1 $name swap $from_on]
  lappend devices [pmos Mswap_${name}_p1 4u 0.13u 1 $name swap_b $from_on]
}
lappend devices [nmos Minverter_n 1u 0.13u 1 swap_b swap vss]
lappend devices [pmos Minverter_p 2u 0.13u 1 swap_b swap vdd]
foreach {net c} {ref_hi 5f ref_lo 5f rin_hi 5f rin_lo 5f rin_p 10f rin_n 10f ref_p 5f ref_n 5f} {
  lappend devices [wire $net $c]
}
write_cell cal_ref.sch "Step and target string with swap gates, typed by typed_cells.tcl" {
  ipin swap ipin vstring opin rin_p opin rin_n opin ref_p opin ref_n
  iopin vdd iopin vss} $devices
