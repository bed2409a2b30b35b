current_design pll_ctrl

set logic_period 10.0
# fb_half runs at 100 MHz in lock, and 9.5 ns covers the top of the oscillator range
set fb_period 9.5

create_clock -name clk_logic -period $logic_period [get_ports clk_logic]
create_clock -name fb_half -period $fb_period [get_ports fb_half]

set host_inputs [all_inputs -no_clocks]

# port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# asynchronous inputs and the host's register bus
# Every input is launched from a zero delay on clk_logic and bounded by one logic period, so the
# register bus settles well inside the two cycles that the handshake synchroniser takes.
set_input_delay 0 -clock clk_logic $host_inputs
set_max_delay -ignore_clock_latency $logic_period -from $host_inputs
set_false_path -hold -from $host_inputs

# outputs to the analog side
set_output_delay 0 -clock clk_logic [all_outputs]

# crossings between clk_logic and fb_half
# Every crossing ends on a synchroniser, the Gray snapshot or the lost gate of lock and lol, so its
# delay is bounded without clock latency. One fb_half period keeps the Gray bus skew under one count.
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks fb_half] -to [get_clocks clk_logic]
set_max_delay -ignore_clock_latency $fb_period -from [get_clocks clk_logic] -to [get_clocks fb_half]
set_false_path -hold -from [get_clocks fb_half] -to [get_clocks clk_logic]
set_false_path -hold -from [get_clocks clk_logic] -to [get_clocks fb_half]
