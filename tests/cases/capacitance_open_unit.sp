capacitance measure: a unit capacitor left open
vsum sum 0 dc 0.3
vtop top 0 dc 0.8 ac 1
cfeedback top sum 400f
vunit_sum unit_sum 0 dc 0.3
vplate plate 0 dc 0 ac 1
rleak plate 0 1k

.control
ac lin 1 1meg 1meg
.include benches/include/capacitance_measure.sp
.endc
.end
