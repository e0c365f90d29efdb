op-amp loop gain in unity feedback during reset
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp

vsupply vdd 0 {vdd}
vrst rst 0 {vdd}
vrstb rst_b 0 0
vpre pre 0 {vdd}
vpreb pre_b 0 0
vcmp cmp 0 0
vcmpb cmp_b 0 {vdd}
vrow row 0 0
vbl bl 0 {vdd}
vblb blb 0 0
xfixture amp_out amp_load sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd loop_fixture

* two-sided break at the op-amp output
vinj amp_load amp_out dc 0 ac 1
iinj 0 amp_out dc 0 ac 0

.csparam supply = {vdd}
.csparam common_mode = {vcm}

.csparam output_levels = 1
.csparam level_first = 0.3
.csparam level_step = 0
.csparam shift_output = 0
.include benches/include/loop_margin.sp
.end
