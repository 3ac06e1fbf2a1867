# Calibration logic of the THEMBS branch

# bench clock, 2 MHz
set clk_period 500.0
create_clock -name clk -period $clk_period [get_ports clk]

# replica oscillator, below its fastest period of about 4.5 ns at the fast corner
set osc_period 3.5
create_clock -name osc_clk -period $osc_period [get_ports osc_clk]

# The counters cross into clk by Gray code through two-flop synchronisers, so a crossing
# needs no hold check but must land within one oscillator period, or two bits could change
# between the synchroniser's samples.
set_false_path -hold -from [get_clocks osc_clk] -to [get_clocks clk]
set_max_delay -ignore_clock_latency -from [get_clocks osc_clk] -to [get_clocks clk] $osc_period
set_false_path -hold -from [get_clocks clk] -to [get_clocks osc_clk]
set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks osc_clk] $osc_period

# ports, a fifth of the clk period each side
set inputs [get_ports {rst_n fm0}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk $inputs
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
# kit buffer drive, 10 fF outside
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]

# derate, 5% early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
