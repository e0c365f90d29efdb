full-scale step of the integrator, every row stepping after one reset
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp
.csparam supply = {vdd}

* the integrator with its op-amp, sixteen rows with weights of one, the ladder at code 16,
* the load and the latch, switched by the phase generator from the tester's clock
* One 45 ns reset, then clk is held low, so the step's settled value is read after it has settled.
vclk clk_source 0 pwl(0 {vdd} 45n {vdd} 45.2n 0)
rclk clk_source clk 50
vtest test 0 0
xphase clk test rst rst_b pre pre_b cmp cmp_b row strobe vdd 0 phase_generator

vbl bl 0 {vdd}
vblb blb 0 0
xfixture amp_out amp_out sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd loop_fixture

.include benches/include/settling_measure.sp
.end
