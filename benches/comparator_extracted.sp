Comparator input-referred offset by a slow ramp, extracted
* ----------------------------------------------------------------------------
* comparator_extracted.sp Comparator offset across 60 strobes, extracted
* ----------------------------------------------------------------------------

Xdut     out_p ref_p out_n ref_n clk cal_en icmp cmp vdd 0 comparator

* ---- stimulus ---------------------------------------------------------------

.param vtarget = 0.09375
.param vcm     = {vdd-0.12}
.param ramp    = 15m
.param tfirst  = 400n
.param tstrobe = 100n
.param tlast   = {tfirst+60*tstrobe}

* ---- supply -----------------------------------------------------------------

Vvdd     vdd      0        {vdd}

* ---- replica outputs and target ---------------------------------------------

* Both pairs sit at their balance points, and out_p - out_n ramps through
* the target by 0.5 mV a strobe.
Vout_p   out_p_s  0        pwl(0 {vcm+(vtarget-ramp)/2} {tfirst} {vcm+(vtarget-ramp)/2} {tlast} {vcm+(vtarget+ramp)/2})
Vout_n   out_n_s  0        pwl(0 {vcm-(vtarget-ramp)/2} {tfirst} {vcm-(vtarget-ramp)/2} {tlast} {vcm-(vtarget+ramp)/2})
Vref_p   ref_p_s  0        {vcm+vtarget/2}
Vref_n   ref_n_s  0        {vcm-vtarget/2}
Rout_p   out_p_s  out_p    150
Rout_n   out_n_s  out_n    150
Rref_p   ref_p_s  ref_p    5k
Rref_n   ref_n_s  ref_n    6k

* ---- strobe, enable and bias sink -------------------------------------------

Vclk     clk_s    0        pulse(0 {vdd} {tfirst} 1n 1n 49n {tstrobe})
Rclk     clk_s    clk      50
Vcal_en  cal_en_s 0        pulse(0 {vdd} 20n 1n 1n 1 2)
Rcal_en  cal_en_s cal_en   50
Iicmp    icmp_s   0        pwl(0 0 20n 0 30n 50u)
Ricmp    icmp     icmp_s   1k

* ---- load -------------------------------------------------------------------

Cload    cmp      0        5f

* ---- offset -----------------------------------------------------------------

* The flip lies between the strobe that first reads cmp = 0 and the one
* before it. Inputs are read 3 ns ahead of each rising edge, because the
* latch kicks them for a few ns after it.
.control
set num_threads=1
save v(cmp) v(out_p) v(out_n) v(ref_p) v(ref_n)
tran 1n 6.4u
meas tran tflip when v(cmp)=0.6 fall=1 td=400n
let vdiff  = v(out_p) - v(out_n) - v(ref_p) + v(ref_n)
let strobe = floor((tflip - 400n)/100n)
let before = (strobe - 1)*100n + 397n
let after  = strobe*100n + 397n
meas tran vbefore find vdiff at=$&before
meas tran vafter  find vdiff at=$&after
let offset = 500*(vbefore + vafter)
echo offset_mv = $&offset
.endc
.end
