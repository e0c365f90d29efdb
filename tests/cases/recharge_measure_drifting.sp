recharge measure on a summing node still drifting at the end of the hold
.csparam supply = 1.2
vclk clk 0 pwl(0 1.2 45n 1.2 45.2n 0 100n 0 100.2n 1.2)
vrst rst 0 pwl(0 1.2 45.4n 1.2 45.6n 0 100.4n 0 100.6n 1.2)
vpre pre 0 pwl(0 1.2 46.9n 1.2 47.1n 0 101.9n 0 102.1n 1.2)
bout out 0 v = time < 102n ? 0.32 : 0.8 - 0.48*exp(-(time-102n)/4n)
bsum sum 0 v = time < 100.1n ? 0.297 : 0.297 + 0.01*exp(-(time-100.1n)/60n)
.include benches/include/recharge_measure.sp
.end
