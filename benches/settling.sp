settling of the full-scale step
.option method=gear reltol=3e-4
* every plate is driven, so 3e-4 is tight enough here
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

* one 45 ns reset, then clk is held low past the next period's sampling instant,
* so that the step's settled value is read after it has settled
vclk clk 0 pwl(0 {vdd} 45n {vdd} 45.2n 0)

xfixture clk x x x x x x x x x x x x x x x x
+ low low low low low low low low low low low low low low low low
+ low low low low low low trimhigh low low low wl_all low vth_lo vth_hi out decision vdd column_fixture

.include benches/include/settling_measure.sp
.end
