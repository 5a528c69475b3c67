Target common-mode loop: step response against the DAC code
* ----------------------------------------------------------------------------
* common_hold.sp      Step response of the taps' common-mode loop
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
+       icmp rcas vstring icm vdd 0 bias_dac
Xcore   g 0 out vcas vbias nmb rin_p rin_n rout_p rout_n rtail_p rtail_n rcas
+       vdd 0 lna_core
Xinput  0 g vbias 0 input_bias
Xref    swap vstring rin_p rin_n ref_p ref_n rout_p rout_n cal_en icm vdd 0
+       cal_ref

* ---- comparator -------------------------------------------------------------
* The comparator's preamplifier gates load the taps, so the comparator itself
* sits on them, held in its reset phase.
Vclk    clk     0       0
Xcmp    rout_p ref_p rout_n ref_n clk cal_en icmp cmp vdd 0 comparator

* ---- step of the replica outputs' common mode --------------------------------
* 100 uA out of each replica output, through the bench's own sources, lowers
* their common mode by about 14 mV, and the loop brings the taps after it.
Istep_p rout_p  0       pwl(0 0 20n 0 21n 100u)
Istep_n rout_n  0       pwl(0 0 20n 0 21n 100u)

.control
set num_threads=1
op
set supply = "$&v(dvdd)"
set worst = 0
set largest = 0

* ---- codes 0, 16 and 28 ------------------------------------------------------
* The taps follow a step of about 14 mV, so the run takes a tight reltol. A
* second-order loop with 45 degrees of phase margin overshoots about 23 %.
* The settling time runs to the last crossing of a tenth of the step.
foreach code 0 16 28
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
  tran 0.2n 420n 0 0.2n
  let taps = (v(ref_p) + v(ref_n))/2
  let common = (v(rout_p) + v(rout_n))/2 - taps
  meas tran common_before find common at=19n
  meas tran before find taps at=19n
  meas tran after  find taps at=410n
  meas tran high   max  taps from=21n to=410n
  meas tran low    min  taps from=21n to=410n
  let change = after - before
  if change > 0
    let overshoot = 100*(high - after)/change
  else
    let overshoot = 100*(after - low)/(-change)
  end
  let tenth = after - 0.1*change
  meas tran settle when taps=tenth cross=last from=21n
  let settle_ns = 1e9*(settle - 21n)
  let change_mv = 1e3*change
  let common_mv = 1e3*common_before
  meas tran gate find v(xref.vcm) at=19n
  meas tran top  find v(xref.ref_hi) at=19n
  echo "code $code common_mv $&common_mv taps_change_mv $&change_mv overshoot_pct $&overshoot settle_ns $&settle_ns vcm $&gate ref_hi $&top"
  if overshoot > $worst
    set worst = "$&overshoot"
  end
  let size_mv = abs(common_mv)
  if size_mv > $largest
    set largest = "$&size_mv"
  end
  destroy all
end

echo "common_overshoot_pct = $worst"
echo "common_error_mv = $largest"
.endc
.end
