op-amp open-loop gain at out = 0.32 V and 0.8 V
.option method=gear reltol=1e-4
.include benches/include/bench_sources.sp
xsrc vdd vref vcm vrst_hi vrst_lo ibias bench_sources

* dc-only loop: 1 GH into 1 F resonates near 5 uHz, so from 10 Hz up inn is an ac ground
lfix out fixture 1g
vshift fixture inn dc 0.02
cin inn 0 1
vac inp vcm dc 0 ac 1
xamp inp inn out ibias vdd 0 opamp
cload out 0 0.45p

.control
save out
.include benches/include/open_loop_measure.sp
.endc
.end
