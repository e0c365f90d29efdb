reset after a full-scale or a zero conversion, held until the summing node and out have settled
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp
.csparam supply = {vdd}

* the integrator with its op-amp, sixteen rows with weights of one, the ladder at code 16,
* the load and the latch, switched by the phase generator from the tester's clock
* The second reset is held from 100 ns to the end of the run. The phase generator acts on clk
* edges only, so up to the instant where S_rst would open it matches a normal 45 ns reset.
vclk clk_source 0 pwl(0 {vdd} 45n {vdd} 45.2n 0 100n 0 100.2n {vdd})
rclk clk_source clk 50
vtest test 0 0
xphase clk test rst rst_b pre pre_b cmp cmp_b row strobe vdd 0 phase_generator

* every row steps in the first compute phase, or none with previous_rows = 0
.param previous_rows = 1
vbl bl 0 {vdd}
vblb blb 0 0
xfixture amp_out amp_out sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd loop_fixture
+ rows_on={previous_rows}

.include benches/include/recharge_measure.sp
.end
