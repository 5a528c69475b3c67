# ----------------------------------------------------------------------------
# constraint.sdc      SAR timing at the 20 MHz calibration clock
# ----------------------------------------------------------------------------

current_design sar

# ---- clock ------------------------------------------------------------------

set clk_period 50.0
set io_fraction 0.2

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# ---- ports ------------------------------------------------------------------

# The comparator decides a short delay after cmp_clk rises and holds its
# decision until the next strobe; rst_n comes from the power-up circuit.
set_input_delay  [expr {$clk_period * $io_fraction}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $io_fraction}] -clock clk [all_outputs]

# Each output drives one kit buffer at the analog blocks.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# ---- derate -----------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
