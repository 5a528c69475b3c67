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
set unit_w 2;  set unit_l 1u;  set cascode_l 0.5u
set pmos_w 5;  set pmos_l 1u
set devices {}
lappend devices [nmos Mreference [um [expr {16*$unit_w}]] $unit_l 16 nref iref vss "16 units carry iref, 3.125 uA each"]
lappend devices [nmos Mreference_cascode [um [expr {16*$unit_w}]] $cascode_l 16 iref vcn nref]
lappend devices [rppd Rcascode_bias 0.5u 40u vdd vcn "about 10 uA into the cascode bias diode"]
lappend devices [nmos Mcascode_bias 1u 2u 1 vcn vcn vss "long and narrow so vcn clears the sinks"]
foreach bit {4 3 2 1 0} {
  set fingers [expr {2 << $bit}]
  set switch_w [expr {$bit >= 2 ? (1 << ($bit - 2)) * 4 : (1 << $bit)}]
  set switch_ng [expr {$bit == 4 ? 4 : ($bit == 3 ? 2 : 1)}]
  lappend devices [nmos Msink$bit [um [expr {$fingers*$unit_w}]] $unit_l $fingers nsink$bit iref vss]
  lappend devices [nmos Mcascode$bit [um [expr {$fingers*$unit_w}]] $cascode_l $fingers nswitch$bit vcn nsink$bit]
  lappend devices [nmos Mswitch$bit [um $switch_w] 0.13u $switch_ng ndac code$bit nswitch$bit]
}
lappend devices [nmos Msink_base [um [expr {21*$unit_w}]] $unit_l 21 nsink_base iref vss "10.5 units set code 0 at 0.45 of typical"]
lappend devices [nmos Mcascode_base [um [expr {21*$unit_w}]] $cascode_l 21 ndac vcn nsink_base]
lappend devices [nmos Msink_comparator [um [expr {16*$unit_w}]] $unit_l 16 nsink_comparator iref vss "50 uA comparator bias"]
lappend devices [nmos Mcascode_comparator [um [expr {16*$unit_w}]] $cascode_l 16 nswitch_comparator vcn nsink_comparator]
lappend devices [nmos Mswitch_comparator 4u 0.13u 1 icmp cal_en nswitch_comparator]
lappend devices [nmos Msink_feed [um [expr {4*$unit_w}]] $unit_l 4 nsink_feed iref vss]
lappend devices [nmos Mcascode_feed [um [expr {4*$unit_w}]] $cascode_l 4 nswitch_feed vcn nsink_feed]
lappend devices [nmos Mswitch_feed 1u 0.13u 1 pref cal_en nswitch_feed]
lappend devices [pmos Mreference_p 40u 1u 8 pref pref vdd "wide so the step source works in weak inversion"]
lappend devices [pmos Msource_step 20u 1u 4 istep pref vdd "6.25 uA into the step ladder"]
lappend devices [nmos Msink_target [um [expr {2*$unit_w}]] $unit_l 2 nsink_target iref vss "6.25 uA out of the target ladder"]
lappend devices [nmos Mcascode_target [um [expr {2*$unit_w}]] $cascode_l 2 nswitch_target vcn nsink_target]
lappend devices [nmos Mswitch_target 1u 0.13u 1 itarget cal_en nswitch_target]
foreach side {p n} {
  set note [expr {$side eq "p" ? "6.25 uA level shift of each replica output" : ""}]
  lappend devices [nmos Msink_shift_$side [um [expr {2*$unit_w}]] $unit_l 2 nsink_shift_$side iref vss $note]
  lappend devices [nmos Mcascode_shift_$side [um [expr {2*$unit_w}]] $cascode_l 2 nswitch_shift_$side vcn nsink_shift_$side]
  lappend devices [nmos Mswitch_shift_$side 1u 0.13u 1 ishift_$side cal_en nswitch_shift_$side]
}
lappend devices [pmos Mdac_p [um [expr {8*$pmos_w}]] $pmos_l 8 ndac ndac vdd "return mirror diode"]
lappend devices [pmos Mbias_p [um [expr {8*$pmos_w}]] $pmos_l 8 vbias ndac vdd]
lappend devices [pmos Mcas_p [um [expr {8*$pmos_w}]] $pmos_l 8 vcas ndac vdd]
lappend devices [pmos Mtail_p [um [expr {8*$pmos_w}]] $pmos_l 8 ntail_source ndac vdd]
lappend devices [pmos Mtail_switch 10u 0.13u 2 ntail cal_en_b ntail_source]
lappend devices [pmos Mlevel_p [um [expr {8*$pmos_w}]] $pmos_l 8 nlevel_source ndac vdd]
lappend devices [pmos Mlevel_switch 10u 0.13u 2 ilevel cal_en_b nlevel_source]
lappend devices [pmos Mrcas_p [um [expr {2*$pmos_w}]] $pmos_l 2 nrcas_source ndac vdd "a quarter of the Mb current"]
lappend devices [pmos Mrcas_switch 2u 0.13u 1 rcas cal_en_b nrcas_source]
lappend devices [nmos Mb 20u 0.13u 4 nmb vbias vss "M1 finger x4, 1:20 to M1"]
lappend devices [nmos Mb_cascode 15u 0.13u 3 vbias vcas nmb "M2 scaled 1:20, holds Mb at M1 Vds"]
lappend devices [nmos Mcas_gate 15u 0.13u 3 vcas vcas ncas "M2 Vgs at M2 density"]
lappend devices [nmos Mcas_drop 2u 0.13u 1 ncas vcas vss "triode, sets M1 Vds near Vdsat + 70 mV"]
lappend devices [nmos Mtail_diode [um [expr {48*$unit_w}]] $cascode_l 48 ntail ntail vss "wide, tails saturate at 0.19 V"]
lappend devices [nmos Mtail_sink_p [um [expr {78*$unit_w}]] $cascode_l 78 tail_p ntail vss "78/48 = 1.5 Mb plus half the rcas current"]
lappend devices [nmos Mtail_sink_n [um [expr {78*$unit_w}]] $cascode_l 78 tail_n ntail vss]
lappend devices [nmos Minverter_n 1u 0.13u 1 cal_en_b cal_en vss]
lappend devices [pmos Minverter_p 2u 0.13u 1 cal_en_b cal_en vdd]
lappend devices [cmim Cbias 26u 26u vbias vss "1 pF, RF through Rbias stays off Mb"]
lappend devices [cmim Ccas 26u 26u vcas vss]
foreach {net c} {vbias 20f vcas 20f ndac 8f iref 5f vcn 5f tail_p 10f tail_n 10f rcas 5f icmp 10f istep 5f ilevel 5f itarget 5f ishift_p 5f ishift_n 5f} {
  lappend devices [wire $net $c]
}
write_cell bias_dac.sch "Bias mirror and 5-bit DAC, typed by typed_cells.tcl" {
  ipin iref ipin code4 ipin code3 ipin code2 ipin code1 ipin code0 ipin cal_en
  opin vbias opin vcas opin tail_p opin tail_n opin rcas opin icmp
  opin istep opin ilevel opin itarget opin ishift_p opin ishift_n iopin vdd iopin vss} $devices

# ---- lna_core: core and replica pair ----------------------------------------
# The replica shares the drawn cell with M1 so that its fingers can be
# interleaved among M1's. Once the core is drawn its extracted netlist
# carries the wiring, so the estimated wire loads stay out of it.
set lna_core_wire_loads 0
set devices {}
for {set unit 1} {$unit <= 16} {incr unit} {
  set note [expr {$unit == 1 ? "gm 40 mS at 2.9 mA, 16 x 5 fingers of 5u" : ""}]
  lappend devices [nmos M1_$unit 25u 0.13u 5 d1 g src $note]
}
for {set unit 1} {$unit <= 16} {incr unit} {
  set note [expr {$unit == 1 ? "M1 finger, 1:5 bias diode" : ""}]
  lappend devices [nmos Mb_$unit 5u 0.13u 1 nmb vbias vss $note]
}
lappend devices [nmos M2 300u 0.13u 60 out vcas d1 "small load on d1, Vdsat under 100 mV"]
lappend devices [rppd RL 10u 4.2u vdd out "116 ohm, 19 dB ideal over Ls 0.75 nH"]
lappend devices [cmim Ccascode 52u 52u vcas vss "4 pF, vcas stays an RF ground"]
lappend devices [cmim Csupply 52u 52u vdd vss "4 pF local supply bypass"]
foreach side {p n} other {n p} {
  for {set finger 1} {$finger <= 24} {incr finger} {
    set note [expr {$finger == 1 ? "M1 finger, 24 a side" : ""}]
    lappend devices [nmos Minput_${side}$finger 5u 0.13u 1 ndrain_$side rin_$side rtail_$side $note]
  }
  lappend devices [nmos Mcascode_$side 180u 0.13u 40 rout_$other rcas ndrain_$side "half M2 density"]
  for {set segment 1} {$segment <= 4} {incr segment} {
    lappend devices [rppd Rload_${side}$segment 2u 5.84u vdd rout_$side]
  }
}
for {set segment 1} {$segment <= 4} {incr segment} {
  lappend devices [rppd Rdegeneration$segment 2u 3.5u rtail_p rtail_n]
}
lappend devices [rppd Rsense_p 1u 23u rtail_p rcs "common source sense"]
lappend devices [rppd Rsense_n 1u 23u rtail_n rcs]
lappend devices [nmos Mrcas_gate 7.5u 0.13u 2 rcas rcas nrcas "cascode Vgs at the replica cascode density"]
lappend devices [nmos Mrcas_drop 0.5u 0.13u 1 nrcas rcas rcs "triode, input Vds above Vdsat"]
if {$lna_core_wire_loads} {
  foreach {net c} {g 15f d1 10f out 20f src 15f rout_p 5f rout_n 5f rtail_p 5f rtail_n 5f
                   rcas 3f rcs 2f ndrain_p 3f ndrain_n 3f} {
    lappend devices [wire $net $c]
  }
}
write_cell lna_core.sch "Cascode core and replica pair, typed by typed_cells.tcl" {
  iopin g iopin src opin out ipin vcas ipin vbias iopin nmb ipin rin_p ipin rin_n
  opin rout_p opin rout_n iopin rtail_p iopin rtail_n ipin rcas iopin vdd iopin vss} $devices

# ---- cal_ref ----------------------------------------------------------------
set devices {}
lappend devices [nmos Mlevel 20u 0.13u 4 vlevel vlevel vss "M1 density, Mb copy sets the step level"]
lappend devices [rppd Rlevel 0.5u 47u rin_n vlevel "0.15 V tail headroom above Mlevel Vgs"]
lappend devices [rppd Rstep 0.5u 30.9u rin_p rin_n "16 k, 100 mV at 6.25 uA"]
lappend devices [rppd Rcommon_p 1u 15.2u rout_p ref_p "4 k from each output"]
lappend devices [rppd Rcommon_n 1u 15.2u rout_n ref_p]
lappend devices [rppd Rtarget 0.5u 31.3u ref_p ref_n "16.2 k, sets the calibrated gain"]
lappend devices [rppd Rshift_p 0.5u 19.5u rout_p cmp_p "10.1 k, (Rtarget + Rcommon)/2, so cmp_p meets ref_p at balance"]
lappend devices [rppd Rshift_n 0.5u 19.5u rout_n cmp_n]
foreach {net c} {rin_p 5f rin_n 5f ref_p 5f ref_n 5f cmp_p 5f cmp_n 5f vlevel 3f} {
  lappend devices [wire $net $c]
}
write_cell cal_ref.sch "Step and target ladders, typed by typed_cells.tcl" {
  iopin rin_p iopin rin_n ipin rout_p ipin rout_n iopin ref_p iopin ref_n
  iopin cmp_p iopin cmp_n iopin vlevel iopin vss} $devices
