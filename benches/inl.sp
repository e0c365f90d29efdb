linearity against row count
.option method=gear reltol=1e-4
.include circuits/column.sp
.include benches/include/bench_sources.sp
.include benches/include/column_fixture.sp

* weights written to one through wl_all, a first conversion left out, then one more row input each period
vwl_all wl_all 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0)
vx0 x0 0 pwl(0 0 210n 0 210.2n {vdd})
vx1 x1 0 pwl(0 0 310n 0 310.2n {vdd})
vx2 x2 0 pwl(0 0 410n 0 410.2n {vdd})
vx3 x3 0 pwl(0 0 510n 0 510.2n {vdd})
vx4 x4 0 pwl(0 0 610n 0 610.2n {vdd})
vx5 x5 0 pwl(0 0 710n 0 710.2n {vdd})
vx6 x6 0 pwl(0 0 810n 0 810.2n {vdd})
vx7 x7 0 pwl(0 0 910n 0 910.2n {vdd})
vx8 x8 0 pwl(0 0 1010n 0 1010.2n {vdd})
vx9 x9 0 pwl(0 0 1110n 0 1110.2n {vdd})
vx10 x10 0 pwl(0 0 1210n 0 1210.2n {vdd})
vx11 x11 0 pwl(0 0 1310n 0 1310.2n {vdd})
vx12 x12 0 pwl(0 0 1410n 0 1410.2n {vdd})
vx13 x13 0 pwl(0 0 1510n 0 1510.2n {vdd})
vx14 x14 0 pwl(0 0 1610n 0 1610.2n {vdd})
vx15 x15 0 pwl(0 0 1710n 0 1710.2n {vdd})
vlow low 0 0
vtrimhigh trimhigh 0 {vdd}
vthlo vth_lo 0 0.5
vthhi vth_hi 0 0.5
vclk clk 0 pulse({vdd} 0 30n 0.2n 0.2n 69.8n 100n)

xfixture clk x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ low low low low low low low low low low low low low low low low
+ low low low low low low trimhigh low low low wl_all low vth_lo vth_hi out decision vdd column_fixture

.include benches/include/inl_measure.sp
.end
