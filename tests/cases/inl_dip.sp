inl measure on counts with a 1 mV bump at five and a 3 mV dip at twelve
bout out 0 v = 0.8 - 0.03*(floor(time/100n) - 1) + ((floor(time/100n) - 1) == 5 ? 1m : 0) - ((floor(time/100n) - 1) == 12 ? 3m : 0)
.include benches/include/inl_measure.sp
.end
