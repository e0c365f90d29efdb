.subckt integrator vcm sum out amp_out amp_load vtrim ibias rst rst_b pre pre_b cmp cmp_b vdd vss
* amp_out and amp_load join in the column, and the loop benches break between them
xamp vcm sum amp_out ibias vdd vss opamp

* reset switch passes 0.3 V on its nmos
xrst amp_load sum rst rst_b vdd vss switch wn=2u lnmos=0.13u wp=0.5u lp=0.13u
* precharge passes 0.8 V on a wide pmos, part of the 2.5 kohm recharge path
xpre vtrim out pre pre_b vdd vss switch wn=1u lnmos=0.13u wp=16u lp=0.13u
* compute switch inside the loop, long nmos under 3 kohm up to 0.82 V
xcmp amp_load out cmp cmp_b vdd vss switch wn=8u lnmos=1u wp=8u lp=0.13u

xcf sum out vss feedback_cap

* estimated wire loads of the undrawn integrator nets
cwire_sum sum vss 15f
cwire_out out vss 10f
cwire_amp amp_load vss 5f
.ends integrator
