linearity against row count
.option method=gear reltol=1e-4
.include circuits/column.sp
.include benches/include/sweep_stimulus.sp
.include benches/include/inl_measure.sp
.end
