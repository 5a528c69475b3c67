Core headroom at a fixed 2.9 mA bias
* ----------------------------------------------------------------------------
* lna_core_op.sp      Headroom of M1 and M2 at a fixed bias
* ----------------------------------------------------------------------------

* ---- supply -----------------------------------------------------------------

Vvdd     vdd      0        {vdd}

* ---- bias -------------------------------------------------------------------

* Mb is the diode, held at M1's drain voltage by a cascode at M2's density
* as in the bias generator. 0.58 mA sets 2.9 mA in M1 at 1:5, and vbias
* reaches the gate through 10 kohm as it does through Rbias.
Ibias    vdd      vbias    580u
Xcascode vbias    vcas     nmb      0  sg13_lv_nmos w=60u l=0.13u ng=12 m=1
Rbias    vbias    g        10k

* vcas from the bias generator's stack: a diode at M2's current density on
* a triode drop that holds M1 near Vdsat plus 70 mV.
Icas     vdd      vcas     145u
Xcas     vcas     vcas     ncas     0  sg13_lv_nmos w=15u l=0.13u ng=3 m=1
Xdrop    ncas     vcas     0        0  sg13_lv_nmos w=2u l=0.13u ng=1 m=1

* ---- core -------------------------------------------------------------------

* Replica off, as after calibration: inputs, tails and cascode bias low.
* High-gain mode.
Vsource  src      0        0
Xcore    g src out vcas vbias nmb 0 0 rout_p rout_n 0 0 0 gain_lo vdd 0
+        lna_core
Rgain_lo gain_lo  0        1k
Cmixer   out      0        150f

* ---- saturation probes ------------------------------------------------------

* Devices in an extracted netlist are renumbered, so one finger of M1 and
* one of M2 are copied at the core's own terminal voltages, and their
* margins are those of every finger.
Edrain1  probe_d1 0        xcore.d1 0 1
Xprobe1  probe_d1 g        0        0  sg13_lv_nmos w=5u l=0.13u ng=1 m=1
Esource2 probe_s2 0        xcore.d1 0 1
Edrain2  probe_d2 0        out      0 1
Xprobe2  probe_d2 vcas     probe_s2 0  sg13_lv_nmos w=5u l=0.13u ng=1 m=1

.control
set num_threads=1
op

let id_ma = i(vsource)*1000
let vds1 = v(xcore.d1) - v(src)
let vds2 = v(out) - v(xcore.d1)
let margin1 = @n.xprobe1.nsg13_lv_nmos[vds] - @n.xprobe1.nsg13_lv_nmos[vdss]
let margin2 = @n.xprobe2.nsg13_lv_nmos[vds] - @n.xprobe2.nsg13_lv_nmos[vdss]
let check1 = vds1 - @n.xprobe1.nsg13_lv_nmos[vds]
let check2 = vds2 - @n.xprobe2.nsg13_lv_nmos[vds]
echo "core current $&id_ma mA, vds M1 $&vds1 V, vds M2 $&vds2 V"
echo "probe vds errors $&check1 V and $&check2 V"

* ---- figures ----------------------------------------------------------------
let m1_mv = margin1*1000
let m2_mv = margin2*1000
let headroom = m1_mv
if m2_mv < headroom
  let headroom = m2_mv
end
echo "id_ma = $&id_ma"
echo "m1_headroom_mv = $&m1_mv"
echo "m2_headroom_mv = $&m2_mv"
echo "headroom_mv = $&headroom"
.endc
.end
