* ----------------------------------------------------------------------------
* sar_cosim.spice     SAR under d_cosim and its kit output buffers
* ----------------------------------------------------------------------------

* The including deck gives the path of the compiled logic as a string
* parameter, and the logic supply as the parameter dvdd, which sets the bridge
* levels. ngspice lowercases that path, so it must hold no capital letter: the
* benches copy the logic into the run folder and pass .param sar_vvp="sar.vvp".

* ---- register state under d_cosim -------------------------------------------

.subckt sar_core clk rst_n cmp code_r4 code_r3 code_r2 code_r1 code_r0
+ cmp_clk_r cal_en_r swap_r done_r dvdd vss

Ainputs  [clk rst_n cmp] [clk_d rst_n_d cmp_d] sar_in
Asar     [clk_d rst_n_d cmp_d]
+        [code_d4 code_d3 code_d2 code_d1 code_d0 cmp_clk_d cal_en_d swap_d done_d] sar_logic
Aoutputs [code_d4 code_d3 code_d2 code_d1 code_d0 cmp_clk_d cal_en_d swap_d done_d]
+        [code_r4 code_r3 code_r2 code_r1 code_r0 cmp_clk_r cal_en_r swap_r done_r] sar_out

.model sar_logic d_cosim simulation="ivlng" sim_args=[{sar_vvp}]
.model sar_in  adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd}
+              rise_delay=50p fall_delay=50p
.model sar_out dac_bridge out_low=0 out_high={dvdd} out_undef={0.5*dvdd}
+              input_load=1f t_rise=50p t_fall=50p

.ends sar_core

* ---- kit buffers from the register nodes to the analog blocks ---------------

* Each dac_bridge output is an ideal source, so it drives only a buffer input.
.subckt sar_drivers code_r4 code_r3 code_r2 code_r1 code_r0 cmp_clk_r cal_en_r
+ swap_r done_r code4 code3 code2 code1 code0 cmp_clk cal_en swap done dvdd vss

Xcode4   code4    code_r4    dvdd vss sg13g2_buf_1
Xcode3   code3    code_r3    dvdd vss sg13g2_buf_1
Xcode2   code2    code_r2    dvdd vss sg13g2_buf_1
Xcode1   code1    code_r1    dvdd vss sg13g2_buf_1
Xcode0   code0    code_r0    dvdd vss sg13g2_buf_1
Xcmp_clk cmp_clk  cmp_clk_r  dvdd vss sg13g2_buf_2
Xcal_en  cal_en   cal_en_r   dvdd vss sg13g2_buf_2
Xswap    swap     swap_r     dvdd vss sg13g2_buf_1
Xdone    done     done_r     dvdd vss sg13g2_buf_1

.ends sar_drivers
