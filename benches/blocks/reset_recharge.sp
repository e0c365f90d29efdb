reset after a full-scale or a zero conversion, held until the summing node and out have settled
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp
.csparam supply = {vdd}

* The second reset is held from 100 ns to the end of the run. The phase generator acts on clk
* edges only, so up to the instant where S_rst would open it matches a normal 45 ns reset.
* Every row steps in the first compute phase, or none with previous_rows = 0.
.param previous_rows = 1
.param rows_on = {previous_rows}
vclk clk_source 0 pwl(0 {vdd} 45n {vdd} 45.2n 0 100n 0 100.2n {vdd})
.include benches/include/integrator_bench.sp

.include benches/include/recharge_measure.sp
.end
