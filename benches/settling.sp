settling of the full-scale step
.option method=gear reltol=1e-4
.include circuits/column.sp
.include benches/include/bench_sources.sp
.include benches/include/column_fixture.sp

* weights written to one through wl_all, every row input high before the step
vx x 0 pwl(0 0 12n 0 12.2n {vdd})
vwl_all wl_all 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0)
vlow low 0 0
vtrimhigh trimhigh 0 {vdd}
vthlo vth_lo 0 0.5
vthhi vth_hi 0 0.5

* one reset, then clk held low so the final value is taken 300 ns after the step
vclk clk 0 pwl(0 {vdd} 30n {vdd} 30.2n 0)

xfixture clk x x x x x x x x x x x x x x x x
+ low low low low low low low low low low low low low low low low
+ low low low low low low trimhigh low low low wl_all low vth_lo vth_hi out decision vdd column_fixture

.include benches/include/settling_measure.sp
.end
