current_design pol_seq

# CLOCK
set clk_period 200.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# PORTS
# LD and POL come from the display controller on the same clock, and EN and pol_q drive the
# level shifters. Reset assertion is asynchronous and its release is synchronised inside.
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {ld pol}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {en pol_q}]
set_false_path -from [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk rst_n ld pol}]
set_load 0.01 [get_ports {en pol_q}]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
