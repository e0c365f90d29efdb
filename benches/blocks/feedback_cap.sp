feedback capacitor against twenty row units, from ac

* each summing-node plate held at vcm, the other plate at its reset level with 1 V of ac
vsum sum 0 dc {vcm}
vtop top 0 dc 0.8 ac 1
xcf sum top 0 feedback_cap
vunit_sum unit_sum 0 dc {vcm}
vplate plate 0 dc 0 ac 1
xunit unit_sum plate cap_cmim w=3.6u l=3.6u

.control
ac lin 1 1meg 1meg
.include benches/include/capacitance_measure.sp
.endc
.end
