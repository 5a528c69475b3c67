cal_ref target-to-step ratio at a fixed string current
* ----------------------------------------------------------------------------
* cal_ref_ratio.sp    Target-to-step ratio at 8 uA in both swap states
* ----------------------------------------------------------------------------

* ---- supply and controls ----------------------------------------------------

Vvdd     vdd      0        {vdd}
Vswap    swap     0        0
Vstring  vstring  0        0

* ---- string -----------------------------------------------------------------

Xdut     swap vstring rin_p rin_n ref_p ref_n vdd 0 cal_ref

* ---- ratio ------------------------------------------------------------------

* Mstring's gate is swept and the ratio read where the string carries
* 8 uA, because the fully-on string stops near 9.3 uA at slow_cold. The
* swap turns both differences over, so the same quotient is read in both
* states, each through its own switches.
.control
set num_threads=1
let supply = @vvdd[dc]
dc Vstring 0 $&supply 1m
let istring = -i(vvdd)
let ratio = (v(ref_p) - v(ref_n)) / (v(rin_p) - v(rin_n))
meas dc target_to_step find ratio when istring=8u
alter Vswap dc = $&supply
dc Vstring 0 $&supply 1m
let istring = -i(vvdd)
let ratio = (v(ref_p) - v(ref_n)) / (v(rin_p) - v(rin_n))
meas dc target_to_step_swapped find ratio when istring=8u
.endc
.end
