charge that the reset's switches leave on the summing node, apart from the finite-gain shift
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp
.csparam supply = {vdd}

* no row steps, so the output is the reset level and what the reset left on the summing node
.param rows_on = 0
vclk clk_source 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)
.include benches/include/integrator_bench.sp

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
