settling measure on a tail that enters the band at 27 ns, leaves it at 38 ns and re-enters at 52 ns
bout out 0 v = time < 45.1n ? 0.8 : 0.32 + 0.48*exp(-(time-45.1n)/5n)
+ + 4.2m*((time-45.1n)/40n)*((time-45.1n)/40n)*exp(2 - 2*(time-45.1n)/40n)*sin(2*pi*16.6667meg*(time-45.1n))
.include benches/include/settling_measure.sp
.end
