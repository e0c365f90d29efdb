settling measure on an output still drifting by 0.5 mV in 20 ns at the end of the hold
bout out 0 v = time < 45.1n ? 0.8 : 0.32 + 0.48*exp(-(time-45.1n)/5n) - 25k*(time-45.1n)
.include benches/include/settling_measure.sp
.end
