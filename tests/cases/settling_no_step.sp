settling measure on an output that never moves
vout out 0 0.8
.include benches/include/settling_measure.sp
.end
