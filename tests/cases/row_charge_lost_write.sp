row charge measure: a cell that never took the one, so its plate stays low
.csparam supply = 1.2
vrow row 0 pulse(0 1.2 46n 0.2n 0.2n 53.6n 100n)
iin 0 sum pwl(0 0 150n 0 150.1n 2u 156n 2u 156.1n 0 250n 0 250.1n 0.04u 255n 0.04u 255.1n 0)
.csparam hold_capacitance = 1n
chold sum 0 1n
rhold sum 0 1g

.subckt plate_source tie
vplate plate 0 0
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
