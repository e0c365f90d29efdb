integrator loop gain in the compute phase
.option method=gear reltol=1e-4
.include benches/include/loop_compute.sp
.end
