inl measure on an output stuck at ground
.param vdd = 1.2
.include benches/include/inl_stimulus.sp
vout out 0 0
.include benches/include/inl_measure.sp
.end
