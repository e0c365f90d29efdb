.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp

vsupply vdd 0 {vdd}
vrst rst 0 0
vrstb rst_b 0 {vdd}
vpre pre 0 0
vpreb pre_b 0 {vdd}
vcmp cmp 0 {vdd}
vcmpb cmp_b 0 0
vrow row 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 0
xfixture amp_out amp_load sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd loop_fixture

* two-sided break at the op-amp output
vinj amp_load amp_out dc 0 ac 1
iinj 0 amp_out dc 0 ac 0

* dc-only path that sets the output level, open at every ac frequency
lfix out fixture 1g
vshift fixture sum dc 0.26

.csparam supply = {vdd}
.csparam common_mode = {vcm}

.csparam output_levels = 3
.csparam level_first = 0.32
.csparam level_step = 0.24
.csparam shift_output = 1
.include benches/include/loop_margin.sp
