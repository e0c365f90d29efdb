settling measure on a known ringing upper last step
bout out 0 v = time < 45.1n ? 0.8 : 0.32 + 0.48*exp(-(time-45.1n)/6n)*cos(2*pi*40meg*(time-45.1n))
.include benches/include/settling_measure.sp
.end
