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

* a second Cf and a kit unit between held plates, whose ac currents give Cf at this corner
vsum probe_sum 0 dc {vcm}
vtop probe_top 0 dc 0.8 ac 1
xcf_probe probe_sum probe_top 0 feedback_cap
vunit_sum probe_unit_sum 0 dc {vcm}
vplate probe_plate 0 dc 0 ac 1
xunit_probe probe_unit_sum probe_plate cap_cmim w=3.6u l=3.6u

.control
save sum out rst pre cmp i(vsum) i(vunit_sum)
ac lin 1 1meg 1meg
.include benches/include/capacitance_measure.sp
set probe_ff = "$&feedback_capacitance_ff"
tran 0.5n 200n

* Cf carried into the transient's plot
let feedback_capacitance = $probe_ff*1e-15

.include benches/include/charge_measure.sp
.endc
.end
