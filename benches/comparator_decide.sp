Comparator decisions 3 mV either side of the target
* ----------------------------------------------------------------------------
* comparator_decide.sp Decisions 3 mV below and above the target
* ----------------------------------------------------------------------------

* ---- stimulus ---------------------------------------------------------------

.param vtarget = 0.09375
.param vcm     = {vdd-0.12}
.param step    = 3m
.param tfirst  = 400n
.param tup     = {tfirst+755n}
.param tdown   = {tfirst+1555n}

* ---- supply -----------------------------------------------------------------

Vvdd     vdd      0        {vdd}

* ---- replica outputs and target ---------------------------------------------

* Both pairs sit at their balance points. out_p - out_n lies 3 mV below the
* target for eight strobes, 3 mV above it for eight, then below again; each
* step falls in a reset phase, 45 ns ahead of the next strobe.
Vout_p   out_p_s  0        pwl(0 {vcm+(vtarget-step)/2} {tup} {vcm+(vtarget-step)/2}
+                              {tup+1n} {vcm+(vtarget+step)/2} {tdown} {vcm+(vtarget+step)/2}
+                              {tdown+1n} {vcm+(vtarget-step)/2})
Vout_n   out_n_s  0        pwl(0 {vcm-(vtarget-step)/2} {tup} {vcm-(vtarget-step)/2}
+                              {tup+1n} {vcm-(vtarget+step)/2} {tdown} {vcm-(vtarget+step)/2}
+                              {tdown+1n} {vcm-(vtarget-step)/2})
Vref_p   ref_p_s  0        {vcm+vtarget/2}
Vref_n   ref_n_s  0        {vcm-vtarget/2}
Rout_p   out_p_s  out_p    150
Rout_n   out_n_s  out_n    150
Rref_p   ref_p_s  ref_p    5k
Rref_n   ref_n_s  ref_n    6k

* ---- strobe, enable and bias sink -------------------------------------------

Vclk     clk_s    0        pulse(0 {vdd} {tfirst} 1n 1n 49n 100n)
Rclk     clk_s    clk      50
Vcal_en  cal_en_s 0        pulse(0 {vdd} 20n 1n 1n 1 2)
Rcal_en  cal_en_s cal_en   50
Iicmp    icmp_s   0        pwl(0 0 20n 0 30n 50u)
Ricmp    icmp     icmp_s   1k

* ---- comparator and its load ------------------------------------------------

Xdut     out_p ref_p out_n ref_n clk cal_en icmp cmp vdd 0 comparator
Cload    cmp      0        5f

* ---- decisions --------------------------------------------------------------

* cmp is high while the replica lies below the target. It is read 45 ns
* after each rising edge, when the SR latch holds that strobe's decision.
.control
set num_threads=1
save v(cmp)
tran 1n 2.8u
let wrong = 0
let strobe = 0
while strobe < 24
  let tread = 445n + strobe*100n
  meas tran cmp_level find v(cmp) at=$&tread
  let expect = 1
  if (strobe ge 8) & (strobe lt 16)
    let expect = 0
  end
  let high = cmp_level gt 0.6
  if high ne expect
    let wrong = wrong + 1
  end
  let strobe = strobe + 1
end
echo "decisions = $&strobe"
echo "wrong_decisions = $&wrong"
.endc
.end
