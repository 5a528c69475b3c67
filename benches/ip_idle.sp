Ormeta IP held in reset, extracted
* ----------------------------------------------------------------------------
* ip_idle.sp          Supply currents of the assembled IP in reset
* ----------------------------------------------------------------------------

* ---- supplies and reference -------------------------------------------------

Vvdd     vdd      0        {vdd}
Vdvdd    dvdd     0        {dvdd}
Iref     vdd      iref     50u

* ---- pins -------------------------------------------------------------------

* The SAR is held in reset with its clock stopped, so the core sits at the
* reset code with the replica, string and comparator off. The source pin
* reaches vss through the off-chip inductor, a short at DC.
Vrst     rst_n    0        0
Vclk     clk      0        0
Vband    band     0        0
Vmode    gain_lo  0        0
Rsource  rf_src   0        0.5
Rport    rf_in    0        50
Cload    rf_out   0        150f

Xip      rf_in rf_src rf_out band gain_lo iref clk rst_n done vdd dvdd 0 ormeta

.control
set num_threads=1
op
let vdd_ma = -i(Vvdd) * 1000
let dvdd_ma = -i(Vdvdd) * 1000
echo "vdd_current_ma = $&vdd_ma"
echo "dvdd_current_ma = $&dvdd_ma"
echo "out_v = $&v(rf_out)"
.endc
.end
