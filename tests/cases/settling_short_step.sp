settling measure on a step of 400 mV, which gives no settling figure
bout out 0 v = time < 45.1n ? 0.8 : 0.4 + 0.4*exp(-(time-45.1n)/5n)
.include benches/include/settling_measure.sp
.end
