linearity against row count
.option method=gear reltol=3e-4
* every plate is driven, so 3e-4 is tight enough here
.include circuits/column.sp
.include benches/include/bench_sources.sp
.include benches/include/column_fixture.sp

* weights written to one through wl_all, then counts 0 to 16 in a fixed shuffle, each after a distant one
vwl_all wl_all 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0)
.include benches/include/inl_stimulus.sp
vlow low 0 0
vtrimhigh trimhigh 0 {vdd}
vthlo vth_lo 0 0.5
vthhi vth_hi 0 0.5
vclk clk 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)

xfixture clk x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ low low low low low low low low low low low low low low low low
+ low low low low low low trimhigh low low low wl_all low vth_lo vth_hi out decision vdd column_fixture

.include benches/include/inl_measure.sp
.end
