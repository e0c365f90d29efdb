whole column with random weights and inputs
.option method=gear reltol=2e-4
* 3e-4 stops in the first weight write here
.include circuits/column.sp
.include benches/include/bench_sources.sp
.include benches/include/column_fixture.sp
.param pattern_set = 1
.include benches/include/random_stimulus.sp

vlow low 0 0
vtrimhigh trimhigh 0 {vdd}
vthlo vth_lo 0 0.5
vthhi vth_hi 0 0.5
vclk clk 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)

xfixture clk x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ din we low low low low trimhigh low low low low low vth_lo vth_hi out decision vdd column_fixture

.include benches/include/random_measure.sp
.end
