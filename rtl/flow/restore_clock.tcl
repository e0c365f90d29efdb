# write_ref_sdc.tcl recreates clk without its waveform at the end of global routing,
# so the design's constraints are read again before 5_1_grt.sdc is written
read_sdc $::env(SEQUENCER_SDC_FILE)
set_propagated_clock [all_clocks]
