whole column, weights written and computed, then the self-test
.option method=gear reltol=3e-4
* a floating plate reads up to 0.3 mV apart from 1e-4 here, far inside the 15 mV limit
.include circuits/column.sp
.include benches/include/bench_sources.sp
.include benches/include/column_fixture.sp

* checkerboard write in the first reset, odd rows one
vwlodd wlodd 0 pwl(0 0 2n 0 2.2n {vdd} 8n {vdd} 8.2n 0)
vwleven wleven 0 pwl(0 0 12n 0 12.2n {vdd} 18n {vdd} 18.2n 0)
vdin din 0 pwl(0 0 1n 0 1.2n {vdd} 10n {vdd} 10.2n 0)
vwe we 0 pwl(0 0 1n 0 1.2n {vdd} 19n {vdd} 19.2n 0)

* row inputs ffff, 5555, 0fff, then ffff with every weight written to one through wl_all
vxa xa 0 pwl(0 0 10n 0 10.2n {vdd})
vxb xb 0 pwl(0 0 10n 0 10.2n {vdd} 110n {vdd} 110.2n 0 210n 0 210.2n {vdd})
vxc xc 0 pwl(0 0 10n 0 10.2n {vdd} 210n {vdd} 210.2n 0 310n 0 310.2n {vdd})
vxd xd 0 pwl(0 0 10n 0 10.2n {vdd} 110n {vdd} 110.2n 0 310n 0 310.2n {vdd})
vwl_all wl_all 0 pwl(0 0 302n 0 302.2n {vdd} 308n {vdd} 308.2n 0)

* self-test: full, half and zero scale, each against its low then its high threshold
* test rises in a compute phase with the full pattern already set, so the rows keep their inputs
vtest test 0 pwl(0 0 350n 0 350.2n {vdd})
vpattern1 pattern1 0 pwl(0 0 310n 0 310.2n {vdd} 805n {vdd} 805.2n 0)
vpattern0 pattern0 0 pwl(0 0 805n 0 805.2n {vdd} 1205n {vdd} 1205.2n 0)
vthrsel thr_sel 0 pwl(0 0 560n 0 560.2n {vdd} 760n {vdd} 760.2n 0 960n 0 960.2n {vdd}
+ 1160n {vdd} 1160.2n 0 1360n 0 1360.2n {vdd})
vthlo vth_lo 0 pwl(0 0.305 760n 0.305 760.2n 0.545 1160n 0.545 1160.2n 0.785)
vthhi vth_hi 0 pwl(0 0.335 760n 0.335 760.2n 0.575 1160n 0.575 1160.2n 0.815)

vlow low 0 0
vtrimhigh trimhigh 0 {vdd}
vclk clk 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)

xfixture clk xa xb xa xb xa xb xa xb xa xb xa xb xc xd xc xd
+ wleven wlodd wleven wlodd wleven wlodd wleven wlodd wleven wlodd wleven wlodd wleven wlodd wleven wlodd
+ din we low low low low trimhigh test pattern0 pattern1 wl_all thr_sel vth_lo vth_hi out decision vdd column_fixture

.csparam vdd_half = {vdd/2}

.include benches/include/column_measure.sp
.end
