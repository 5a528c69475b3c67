Tail mirror hold loop: step response against the DAC code
* ----------------------------------------------------------------------------
* tail_hold.sp        Step response of the tail mirror's hold loop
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
+       icmp rcas vstring vdd 0 bias_dac
Xcore   g 0 out vcas vbias nmb rin_p rin_n rout_p rout_n rtail_p rtail_n rcas
+       gain_lo vdd 0 lna_core
Rgain_lo gain_lo 0      1k
Xinput  0 g vbias 0 input_bias
Xref    swap vstring rin_p rin_n ref_p ref_n vdd 0 cal_ref

* ---- loads ------------------------------------------------------------------
* The comparator's bias diode and input gates stand in for the comparator.
Xcmpdiode icmp  icmp    vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
Cout_p  rout_p  0       20f
Cout_n  rout_n  0       20f
Cref_p  ref_p   0       20f
Cref_n  ref_n   0       20f

* ---- step into the diode's drain --------------------------------------------
* 2 uA, about 1.5 % of the DAC current at mid-scale, through the bench's own
* current source into the node that the hold amplifier regulates.
Istep   0       xdac.ntail_drain pwl(0 0 20n 0 21n 2u)

.control
set num_threads=1
op
set supply = "$&v(dvdd)"
set worst = 0

* ---- codes 0, 16 and 31 ------------------------------------------------------
* A second-order loop with 45 degrees of phase margin overshoots about 23 %,
* so the largest overshoot of ntail stands for the loop's stability. The
* step moves ntail by under 0.1 mV, so the run takes a tight reltol, which
* default tolerances read low.
foreach code 0 16 31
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
  option reltol=1e-6
  tran 0.2n 520n 0 0.2n
  meas tran before find v(xdac.ntail) at=19n
  meas tran after  find v(xdac.ntail) at=510n
  meas tran high   max  v(xdac.ntail) from=21n to=510n
  meas tran low    min  v(xdac.ntail) from=21n to=510n
  let change = after - before
  if change > 0
    let overshoot = 100*(high - after)/change
  else
    let overshoot = 100*(after - low)/(-change)
  end
  let change_uv = 1e6*change
  echo "code $code ntail_change_uv $&change_uv overshoot_pct $&overshoot"
  if overshoot > $worst
    set worst = "$&overshoot"
  end
  destroy all
end

echo "hold_overshoot_pct = $worst"
.endc
.end
