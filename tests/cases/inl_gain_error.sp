inl measure on a straight line of 470 mV full scale
bout out 0 v = 0.8 - 0.47/16*(floor(time/100n) - 1)
.include benches/include/inl_measure.sp
.end
