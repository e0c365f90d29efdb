current_design sequencer

# column clock
create_clock -name clk -period 100 -waveform {0 45} [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# tester inputs
# rst_n, start and thr_ready are asynchronous and each passes two flops. They get an
# input delay, not a false path, so that the first flop's checks stay timed.
set_input_delay -max 10 -clock clk [get_ports {rst_n start thr_ready}]
set_input_delay -min 0 -clock clk [get_ports {rst_n start thr_ready}]

# the latch decision settles about 20 ns after the clk rise and holds until the next rise
set_input_delay -max 20 -clock clk [get_ports decision]
set_input_delay -min 0 -clock clk [get_ports decision]

# column and tester outputs, settled 10 ns ahead of the clk rise that takes them
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# test, pattern and thr_sel into the column
# The phase generator's toggle samples test through a latch that closes at the clk fall,
# so these must move at least 1 ns after that fall and never race it.
set_output_delay -min -1.0 -clock clk -clock_fall -add_delay [get_ports {test pattern[*] thr_sel}]
