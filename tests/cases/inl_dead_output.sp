inl measure on an output stuck at ground
vout out 0 0
.include benches/include/inl_measure.sp
.end
