charge that the reset's switches leave on the summing node, apart from the finite-gain shift
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp
.csparam supply = {vdd}

* the integrator with its op-amp, sixteen rows with weights of one, the ladder at code 16,
* the load and the latch, switched by the phase generator from the tester's clock
vclk clk_source 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)
rclk clk_source clk 50
vtest test 0 0
xphase clk test rst rst_b pre pre_b cmp cmp_b row_phase strobe vdd 0 phase_generator

* no row steps, so the output is the reset level and what the reset left on the summing node
vrow row 0 0
vbl bl 0 {vdd}
vblb blb 0 0
xfixture amp_out amp_out sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd loop_fixture
crow row_phase 0 60f

* calibration charge, off in the first run
ical 0 sum pulse(0 0 0 20p 20p 1n 1)

.control
save sum out rst pre cmp
tran 0.5n 200n

* Cf from the kit's value of one of its twenty units at this corner
* The instance reads 0 until a run has set up the circuit, so it is taken after the first one.
let feedback_capacitance = 20*@c.xfixture.xint.xcf.xu1.c1[capacitance]
let feedback_capacitance_ff = feedback_capacitance*1e15
echo "feedback_capacitance_ff = $&feedback_capacitance_ff"

.include benches/include/charge_measure.sp
.endc
.end
