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
Xdac    iref code4 code3 code2 code1 code0 cal_en vbias vcas nmb dtail_p dtail_n
+       icmp rcas vstring vdd 0 bias_dac
Vsense_p rtail_p dtail_p 0
Vsense_n rtail_n dtail_n 0
Xcore   g 0 out vcas vbias nmb rin_p rin_n rout_p rout_n rtail_p rtail_n rcas
+       gain_lo vdd 0 lna_core
Rgain_lo gain_lo 0      1k
Xinput  0 g vbias 0 input_bias
Xref    swap vstring rin_p rin_n ref_p ref_n vdd 0 cal_ref

* ---- saturation probes ------------------------------------------------------
* Devices of the drawn blocks are renumbered in their extracted netlists, so
* one finger of each replica side, of each cascode and of each tail sink is
* copied at the block's own terminal voltages, and its margin is that of
* every finger like it. The DAC's return diode is copied whole for its
* current.
Edin_p  probe_din_p  0  xcore.ndrain_p 0 1
Egin_p  probe_gin_p  0  rin_p          0 1
Esin_p  probe_sin_p  0  rtail_p        0 1
Xin_p   probe_din_p probe_gin_p probe_sin_p 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
Edin_n  probe_din_n  0  xcore.ndrain_n 0 1
Egin_n  probe_gin_n  0  rin_n          0 1
Esin_n  probe_sin_n  0  rtail_n        0 1
Xin_n   probe_din_n probe_gin_n probe_sin_n 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=1
Edcas_p probe_dcas_p 0  rout_n         0 1
Egcas   probe_gcas   0  rcas           0 1
Xcas_p  probe_dcas_p probe_gcas probe_din_p 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
Edcas_n probe_dcas_n 0  rout_p         0 1
Xcas_n  probe_dcas_n probe_gcas probe_din_n 0 sg13_lv_nmos w=10u l=0.13u ng=1 m=1
Egtail  probe_gtail  0  xdac.ntail     0 1
Xtail_p probe_din_p_tail probe_gtail 0 0 sg13_lv_nmos w=24u l=0.5u ng=1 m=1
Edtail_p probe_din_p_tail 0 rtail_p    0 1
Xtail_n probe_din_n_tail probe_gtail 0 0 sg13_lv_nmos w=24u l=0.5u ng=1 m=1
Edtail_n probe_din_n_tail 0 rtail_n    0 1
Edac    probe_dac    0  xdac.ndac      0 1
Evdac   probe_vdac   0  vdd            0 1
Xdac_p  probe_dac probe_dac probe_vdac probe_vdac sg13_lv_pmos w=40u l=1u ng=2 m=1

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
set step_largest = -1
set step_smallest = 1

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

  * least Vds - Vdsat over the probes and the tails
  let margin = 1
  foreach device xin_p xin_n xcas_p xcas_n xtail_p xtail_n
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

  let cascode_mv = 1000*min(@n.xcas_p.nsg13_lv_nmos[vds] - @n.xcas_p.nsg13_lv_nmos[vdss], @n.xcas_n.nsg13_lv_nmos[vds] - @n.xcas_n.nsg13_lv_nmos[vdss])
  let tail_mv = 1000*min(@n.xtail_p.nsg13_lv_nmos[vds] - @n.xtail_p.nsg13_lv_nmos[vdss], @n.xtail_n.nsg13_lv_nmos[vds] - @n.xtail_n.nsg13_lv_nmos[vdss])
  * tail sinks per side against the DAC current, over the design 6.125
  let tail = i(vsense_p) + i(vsense_n)
  let tail_ratio = 0.5*tail / abs(@n.xdac_p.nsg13_lv_pmos[ids]) / 6.125

  * The DAC's steps are read on the tail sinks' current, and the step error
  * needs only the largest and smallest step beside the end-point LSB.
  if $code = 0
    set tail_first = "$&tail"
  else
    let step = tail - $tail_previous
    if step > $step_largest
      set step_largest = "$&step"
    end
    if step < $step_smallest
      set step_smallest = "$&step"
    end
  end
  set tail_previous = "$&tail"
  if $code = 0
    set ratio_0 = "$&tail_ratio"
  end
  if $code = 16
    set ratio_16 = "$&tail_ratio"
  end
  if $code = 31
    set ratio_31 = "$&tail_ratio"
  end

  let output_mv = output*1000
  let target_mv = target*1000
  let margin_mv = margin*1000
  echo "code $code output_mv $&output_mv target_mv $&target_mv margin_mv $&margin_mv cascode_mv $&cascode_mv tail_mv $&tail_mv tail_ratio $&tail_ratio ntail $&v(xdac.ntail) diode_drain $&v(xdac.ntail_drain) rcas $&v(rcas) rout_p $&v(rout_p) rout_n $&v(rout_n) ref_p $&v(ref_p) rin_p $&v(rin_p) rin_n $&v(rin_n) tail_p $&v(rtail_p)"
end

* ---- figures ----------------------------------------------------------------
let headroom = $worst*1000
echo "headroom_mv = $&headroom"
echo "monotonic = $monotonic"
echo "cross_code = $cross"
echo "tail_ratio_0 = $ratio_0"
echo "tail_ratio_16 = $ratio_16"
echo "tail_ratio_31 = $ratio_31"
let lsb = ($tail_previous - $tail_first)/31
let step_error = max($step_largest - lsb, lsb - $step_smallest)/lsb
echo "step_error_lsb = $&step_error"

* ---- supply with calibration off --------------------------------------------
alter vacal dc = 0
op
let idle = -i(vdd)*1e6
echo "cal_off_supply_ua = $&idle"
.endc
.end
