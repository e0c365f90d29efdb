memory of the previous conversion
.option method=gear reltol=3e-4
* every plate is driven, so 3e-4 is tight enough here
.include circuits/column.sp
.include benches/include/bench_sources.sp
.include benches/include/column_fixture.sp

* weights written to one through wl_all
vwl_all wl_all 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0)

* counts 0, 0, 16, 16, 0, 8, 16, 8, so that each count follows a zero and a full-scale conversion
* rows 0 to 7 and rows 8 to 15 as two groups, changed 10 ns into the reset
vxlow xlow 0 pwl(0 0 210n 0 210.2n {vdd} 410n {vdd} 410.2n 0 510n 0 510.2n {vdd})
vxhigh xhigh 0 pwl(0 0 210n 0 210.2n {vdd} 410n {vdd} 410.2n 0 610n 0 610.2n {vdd} 710n {vdd} 710.2n 0)
vlow low 0 0
vtrimhigh trimhigh 0 {vdd}
vthlo vth_lo 0 0.5
vthhi vth_hi 0 0.5
* 2 pF on the ibias pin is the worst of 0.5 to 10 pF, and signoff's --at sweeps it and the clk high time
.param ibias_pin = 2p
.param clk_high = 45n
vclk clk 0 pulse({vdd} 0 {clk_high} 0.2n 0.2n {100n - clk_high - 0.2n} 100n)

xfixture clk xlow xlow xlow xlow xlow xlow xlow xlow xhigh xhigh xhigh xhigh xhigh xhigh xhigh xhigh
+ low low low low low low low low low low low low low low low low
+ low low low low low low trimhigh low low low wl_all low vth_lo vth_hi out decision vdd column_fixture
+ ibias_pin={ibias_pin}

.include benches/include/memory_measure.sp
.end
