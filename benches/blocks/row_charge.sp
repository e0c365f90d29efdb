charge that one row delivers into a held summing node, after a write of each value
.option method=gear reltol=1e-4
.include circuits/column_row.sp
.include circuits/phase_generator.sp
.include circuits/write_driver.sp
.include circuits/inv.sp
.include circuits/nand2.sp
.include circuits/nor2.sp
.include benches/include/bench_sources.sp
.csparam supply = {vdd}
xsrc vdd vref vcm vrst_hi vrst_lo ibias bench_sources

* phases from the tester's clock, the row phase loaded as by sixteen rows
vclk clk_source 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)
rclk clk_source clk 50
vtest test 0 0
xphase clk test rst rst_b pre pre_b cmp cmp_b row strobe vdd 0 phase_generator
crow row 0 60f

* writes of 0, 1 and 0, each 12 ns into a reset, through the write driver
vwl wl_source 0 pwl(0 0 12n 0 12.2n {vdd} 20n {vdd} 20.2n 0 112n 0 112.2n {vdd} 120n {vdd} 120.2n 0
+ 212n 0 212.2n {vdd} 220n {vdd} 220.2n 0)
vdin din_source 0 pwl(0 0 110n 0 110.2n {vdd} 122n {vdd} 122.2n 0)
vwe we_source 0 pwl(0 0 10n 0 10.2n {vdd} 22n {vdd} 22.2n 0 110n 0 110.2n {vdd} 122n {vdd} 122.2n 0
+ 210n 0 210.2n {vdd} 222n {vdd} 222.2n 0)
rwl wl_source wl 1k
rdin din_source din 1k
rwe we_source we 1k
cwl wl 0 10f
xwrite din we bl blb vdd 0 write_driver
cbl bl 0 20f
cblb blb 0 20f

* the row's input high in every conversion, its summing node held at vcm
* The charge is read from a 1 nF hold capacitor, which the simulator integrates exactly, because
* integrating the current's sampled spikes afterwards reads about 1 % low.
vx x_source 0 {vdd}
rx x_source x 1k
vlow low 0 0
.csparam hold_capacitance = 1n
chold sum vcm 1n
rhold sum vcm 1g
xrow sum x low low row wl bl blb vref vdd 0 column_row

* a kit unit, whose value at this corner is the reference for the row's charge
.csparam reference_level = {vref}
xunit_reference 0 0 cap_cmim w=3.6u l=3.6u

.include benches/include/row_charge_measure.sp
.end
