settling measure on a single-pole tail of 15 ns, still 14 mV short at the sampling instant
bout out 0 v = time < 45.1n ? 0.8 : 0.32 + 0.48*exp(-(time-45.1n)/15n)
.include benches/include/settling_measure.sp
.end
