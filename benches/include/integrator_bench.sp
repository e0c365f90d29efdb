* the integrator with its op-amp, sixteen rows with weights of one, the ladder at code 16,
* the load and the latch, switched by the phase generator from the tester's clock on clk_source
* Every row input is high, or low with rows_on = 0, so that the row phase still reaches the rows.
rclk clk_source clk 50
vtest test 0 0
xphase clk test rst rst_b pre pre_b cmp cmp_b row strobe vdd 0 phase_generator
vbl bl 0 {vdd}
vblb blb 0 0
xfixture amp_out amp_out sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd loop_fixture
+ rows_on={rows_on}
