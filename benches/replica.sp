Replica gain and headroom against the DAC code
* ----------------------------------------------------------------------------
* replica.sp          Replica DC sweep over codes 0 to 31
* ----------------------------------------------------------------------------

* ---- supplies and reference -------------------------------------------------
Vdd     vdd     0       {vdd}
Vdvdd   dvdd    0       {dvdd}
Iref    vdd     iref    50u

* ---- code, enable and swap drivers -----------------------------------------
Va4     a4      0       0
Va3     a3      0       0
Va2     a2      0       0
Va1     a1      0       0
Va0     a0      0       0
Vacal   acal    0       {dvdd}
Vaswap  aswap   0       0
Xbuf4   code4   a4      dvdd 0 sg13g2_buf_1
Xbuf3   code3   a3      dvdd 0 sg13g2_buf_1
Xbuf2   code2   a2      dvdd 0 sg13g2_buf_1
Xbuf1   code1   a1      dvdd 0 sg13g2_buf_1
Xbuf0   code0   a0      dvdd 0 sg13g2_buf_1
Xbufcal cal_en  acal    dvdd 0 sg13g2_buf_1
Xbufswp swap    aswap   dvdd 0 sg13g2_buf_1

* ---- blocks -----------------------------------------------------------------
Xdac    iref code4 code3 code2 code1 code0 cal_en vbias vcas nmb rtail_p rtail_n
+       icmp istring vdd 0 bias_dac
Xcore   g 0 out vcas vbias nmb rin_p rin_n rout_p rout_n rtail_p rtail_n rcas
+       vdd 0 lna_core
Xinput  0 g vbias 0 input_bias
Xref    swap istring rcas rin_p rin_n ref_p ref_n vdd 0 cal_ref

* ---- loads ------------------------------------------------------------------
* The comparator's bias diode and input gates stand in for the comparator.
Xcmpdiode icmp  icmp    vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
Cout_p  rout_p  0       20f
Cout_n  rout_n  0       20f
Cref_p  ref_p   0       20f
Cref_n  ref_n   0       20f

.control
set num_threads=1
op
set supply = "$&v(dvdd)"
set worst = 1
set previous = -1
set monotonic = 1
set cross = -1

* ---- code sweep ---------------------------------------------------------------
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alter va4 dc = bit4*$supply
  alter va3 dc = bit3*$supply
  alter va2 dc = bit2*$supply
  alter va1 dc = bit1*$supply
  alter va0 dc = bit0*$supply
  op

  let output = v(rout_p) - v(rout_n)
  let target = v(ref_p) - v(ref_n)

  * least Vds - Vdsat over inputs, cascodes and tails
  let margin = 1
  foreach device xcore.xminput_p1 xcore.xminput_p2 xcore.xminput_p3 xcore.xminput_p4 xcore.xminput_p5 xcore.xminput_p6 xcore.xminput_p7 xcore.xminput_p8 xcore.xminput_p9 xcore.xminput_p10 xcore.xminput_p11 xcore.xminput_p12 xcore.xminput_p13 xcore.xminput_p14 xcore.xminput_p15 xcore.xminput_p16 xcore.xminput_p17 xcore.xminput_p18 xcore.xminput_p19 xcore.xminput_p20 xcore.xminput_p21 xcore.xminput_p22 xcore.xminput_p23 xcore.xminput_p24 xcore.xminput_n1 xcore.xminput_n2 xcore.xminput_n3 xcore.xminput_n4 xcore.xminput_n5 xcore.xminput_n6 xcore.xminput_n7 xcore.xminput_n8 xcore.xminput_n9 xcore.xminput_n10 xcore.xminput_n11 xcore.xminput_n12 xcore.xminput_n13 xcore.xminput_n14 xcore.xminput_n15 xcore.xminput_n16 xcore.xminput_n17 xcore.xminput_n18 xcore.xminput_n19 xcore.xminput_n20 xcore.xminput_n21 xcore.xminput_n22 xcore.xminput_n23 xcore.xminput_n24 xcore.xmcascode_p xcore.xmcascode_n xdac.xmtail_sink_p xdac.xmtail_sink_n
    let slack = @n.{$device}.nsg13_lv_nmos[vds] - @n.{$device}.nsg13_lv_nmos[vdss]
    if slack < margin
      let margin = slack
    end
  end
  if margin < $worst
    set worst = "$&margin"
  end

  if output <= $previous
    set monotonic = 0
  end
  set previous = "$&output"
  if $cross < 0
    if output >= target
      set cross = $code
    end
  end

  let cascode_mv = 1000*min(@n.xcore.xmcascode_p.nsg13_lv_nmos[vds] - @n.xcore.xmcascode_p.nsg13_lv_nmos[vdss], @n.xcore.xmcascode_n.nsg13_lv_nmos[vds] - @n.xcore.xmcascode_n.nsg13_lv_nmos[vdss])
  let tail_mv = 1000*min(@n.xdac.xmtail_sink_p.nsg13_lv_nmos[vds] - @n.xdac.xmtail_sink_p.nsg13_lv_nmos[vdss], @n.xdac.xmtail_sink_n.nsg13_lv_nmos[vds] - @n.xdac.xmtail_sink_n.nsg13_lv_nmos[vdss])
  let output_mv = output*1000
  let target_mv = target*1000
  let margin_mv = margin*1000
  echo "code $code output_mv $&output_mv target_mv $&target_mv margin_mv $&margin_mv cascode_mv $&cascode_mv tail_mv $&tail_mv rout_p $&v(rout_p) rout_n $&v(rout_n) ref_p $&v(ref_p) rin_p $&v(rin_p) rin_n $&v(rin_n) tail_p $&v(rtail_p)"
end

* ---- figures ----------------------------------------------------------------
let headroom = $worst*1000
echo "headroom_mv = $&headroom"
echo "monotonic = $monotonic"
echo "cross_code = $cross"

* ---- supply with calibration off --------------------------------------------
alter vacal dc = 0
op
let idle = -i(vdd)*1e6
echo "cal_off_supply_ua = $&idle"
.endc
.end
