inl measure on counts with a 2 mV bump at five and a 1 mV dip at twelve
bout out 0 v = 0.8 - 0.03*(floor(time/100n) - 1) + ((floor(time/100n) - 1) == 5 ? 2m : 0) - ((floor(time/100n) - 1) == 12 ? 1m : 0)
.include benches/include/inl_measure.sp
.end
