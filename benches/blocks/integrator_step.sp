full-scale step of the integrator, every row stepping after one reset
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp
.csparam supply = {vdd}

* one 45 ns reset, then clk is held low, so the step's settled value is read after it has settled
.param rows_on = 1
vclk clk_source 0 pwl(0 {vdd} 45n {vdd} 45.2n 0)
.include benches/include/integrator_bench.sp

.include benches/include/settling_measure.sp
.end
