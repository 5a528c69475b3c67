DAC steps of the extracted bias_dac
* ----------------------------------------------------------------------------
* bias_dac_steps.sp   Tail current and ratio of bias_dac over codes 0 to 31
* ----------------------------------------------------------------------------

* ---- supply, reference and enable -------------------------------------------

Vvdd     vdd      0        {vdd}
Iref     vdd      iref     50u
Vcal     cal_en   0        {vdd}
Vcode4   code4    0        0
Vcode3   code3    0        0
Vcode2   code2    0        0
Vcode1   code1    0        0
Vcode0   code0    0        0

* ---- block ------------------------------------------------------------------

Xdac     iref code4 code3 code2 code1 code0 cal_en vbias vcas nmb dtail_p dtail_n
+        icmp rcas vstring vdd 0 bias_dac

* ---- loads ------------------------------------------------------------------

* The tails sit at 0.33 V, mid-way over the replica's code sweep at tt. Mb,
* the replica's cascode gate, the comparator's diode and the cal_ref string
* stand in for the blocks that the outputs feed.
Vtail_p  tail_p   0        0.33
Vtail_n  tail_n   0        0.33
Vsense_p tail_p   dtail_p  0
Vsense_n tail_n   dtail_n  0
Xmb      nmb      vbias    0 0 sg13_lv_nmos w=80u l=0.13u ng=16 m=1
Xrcas    rcas     rcas     0 0 sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1
Xcmp     icmp     icmp     vdd vdd sg13_lv_pmos w=10u l=1u ng=2 m=1
Rstring  vdd      vstring  14.5k

.control
set num_threads=1
op
set supply = "$&v(vdd)"
set previous = 0
set largest = -1
set smallest = 1

* ---- code sweep ---------------------------------------------------------------
* The step error needs only the largest and smallest step beside the LSB.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let bit4 = floor($code/16)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  alter vcode4 dc = bit4*$supply
  alter vcode3 dc = bit3*$supply
  alter vcode2 dc = bit2*$supply
  alter vcode1 dc = bit1*$supply
  alter vcode0 dc = bit0*$supply
  op
  let current = i(vsense_p) + i(vsense_n)
  if $code = 0
    set first = "$&current"
  else
    let step = current - $previous
    if step > $largest
      set largest = "$&step"
    end
    if step < $smallest
      set smallest = "$&step"
    end
  end
  set previous = "$&current"

  * Tail current a side against the nominal DAC current of 10.5 + code
  * units of iref/8, over the design 6.125. A copy of Mdac_p at ndac would
  * read the drop along ndac's wiring with resistance extracted, 4.6 % at
  * code 31, rather than the diode's own gate.
  let tail_ratio = 0.5*current / (50e-6/8*(10.5 + $code)) / 6.125
  if $code = 0
    set ratio_0 = "$&tail_ratio"
  end
  if $code = 16
    set ratio_16 = "$&tail_ratio"
  end
  if $code = 31
    set ratio_31 = "$&tail_ratio"
  end
  let current_ua = current*1e6
  echo "code $code tail_ua $&current_ua"
end

* ---- figures ----------------------------------------------------------------
let lsb = ($previous - $first)/31
let worst = max($largest - lsb, lsb - $smallest)/lsb
let lsb_ua = lsb*1e6
let full_ua = $previous*1e6
echo "lsb_ua = $&lsb_ua"
echo "full_scale_ua = $&full_ua"
echo "step_error_lsb = $&worst"
echo "tail_ratio_0 = $ratio_0"
echo "tail_ratio_16 = $ratio_16"
echo "tail_ratio_31 = $ratio_31"
.endc
.end
