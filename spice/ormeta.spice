* ----------------------------------------------------------------------------
* ormeta.spice        Ormeta top level, analog blocks and SAR
* ----------------------------------------------------------------------------

* ---- analog blocks and kit buffers ------------------------------------------

* The register outputs of the SAR (*_r) enter here, so the small-signal
* benches can hold a code with DC sources ahead of the kit buffers.
.subckt ormeta_analog rf_in rf_src rf_out band gain_lo iref
+ code_r4 code_r3 code_r2 code_r1 code_r0 cmp_clk_r cal_en_r swap_r done_r cmp done
+ vdd dvdd vss

xdrivers    code_r4 code_r3 code_r2 code_r1 code_r0 cmp_clk_r cal_en_r swap_r done_r
+           code4 code3 code2 code1 code0 cmp_clk cal_en swap done dvdd vss
+           sar_drivers

xbias       iref code4 code3 code2 code1 code0 cal_en vbias vcas nmb tail_p tail_n
+           icmp rcas vstring vdd vss
+           bias_dac

xinput      rf_in g vbias vss                                   input_bias
xband       g rf_src band vss                                   band_switch

* The replica's outputs are named after the comparator inputs they drive.
xcore       g rf_src rf_out vcas vbias nmb rin_p rin_n cmp_p cmp_n tail_p tail_n
+           rcas gain_lo vdd vss
+           lna_core

xreference  swap vstring rin_p rin_n ref_p ref_n vdd vss        cal_ref

xcomparator cmp_p ref_p cmp_n ref_n cmp_clk cal_en icmp cmp vdd vss
+           comparator

.ends ormeta_analog

* ---- top level ---------------------------------------------------------------

.subckt ormeta rf_in rf_src rf_out band gain_lo iref clk rst_n done vdd dvdd vss

xsar        clk rst_n cmp code_r4 code_r3 code_r2 code_r1 code_r0
+           cmp_clk_r cal_en_r swap_r done_r dvdd vss
+           sar_core

xanalog     rf_in rf_src rf_out band gain_lo iref
+           code_r4 code_r3 code_r2 code_r1 code_r0 cmp_clk_r cal_en_r swap_r done_r
+           cmp done vdd dvdd vss
+           ormeta_analog

.ends ormeta
