row charge measure: 12 fC after the write of one, 0.2 fC after the write of zero
.csparam supply = 1.2
vrow row 0 pulse(0 1.2 46n 0.2n 0.2n 53.6n 100n)

* 5 fC in the first period, 3 fC in a reset, then 12 fC and 0.2 fC over the compute phases
iin 0 sum pwl(0 0 50n 0 50.1n 1u 55n 1u 55.1n 0 120n 0 120.1n 0.6u 125n 0.6u 125.1n 0
+ 150n 0 150.1n 2u 156n 2u 156.1n 0 250n 0 250.1n 0.04u 255n 0.04u 255.1n 0)
.csparam hold_capacitance = 1n
chold sum 0 1n
rhold sum 0 1g

.subckt plate_source tie
vplate plate 0 pwl(0 0 146n 0 146.2n 0.6 198.5n 0.6 198.7n 0)
rtie tie 0 1k
.ends plate_source
xrow tie plate_source

* reference unit
.csparam reference_level = 0.6
.subckt reference_unit top bottom capacitance=20f
c1 top bottom {capacitance}
.ends reference_unit
xunit_reference 0 0 reference_unit capacitance=20f

.include benches/include/row_charge_measure.sp
.end
