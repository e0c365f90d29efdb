capacitance measure: 408 fF against twenty 20 fF units
vsum sum 0 dc 0.3
vtop top 0 dc 0.8 ac 1
cfeedback top sum 408f
rfeedback top sum 1g
vunit_sum unit_sum 0 dc 0.3
vplate plate 0 dc 0 ac 1
cunit plate unit_sum 20f

.control
ac lin 1 1meg 1meg
.include benches/include/capacitance_measure.sp
.endc
.end
