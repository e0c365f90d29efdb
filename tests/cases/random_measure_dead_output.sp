random-pattern measure on an output stuck at ground
.csparam count0 = 0
.csparam count1 = 0
.csparam count2 = 0
.csparam count3 = 0
.csparam count4 = 0
.csparam count5 = 0
.csparam count6 = 0
.csparam count7 = 0
vout out 0 0
.include benches/include/random_measure.sp
.end
