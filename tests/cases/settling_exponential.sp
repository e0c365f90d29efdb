settling measure on a known exponential step
bout out 0 v = time < 45.1n ? 0.8 : 0.32 + 0.48*exp(-(time-45.1n)/5n)
.include benches/include/settling_measure.sp
.end
