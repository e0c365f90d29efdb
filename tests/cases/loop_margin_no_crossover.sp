loop margin of a known two-pole loop, loop gain below one everywhere

* pattern and level only scale the dc loop gain
vbl weight_control 0 dc 1.2
vblb unused 0 dc 0
runused unused 0 1k
vshift level_control 0 dc 0

* two poles at 10 kHz and 20 MHz behind an ideal sense of the loop side
rload amp_load 0 1k
esense n1x 0 amp_load 0 1
r1 n1x n1 1k
c1 n1 0 15.9155n
bgain n2x 0 v = v(n1)*(1 + 1.0*v(level_control))
r2 n2x n2 1k
c2 n2 0 7.95775p
bdrive drive 0 v = -0.5*v(n2)*(1 + 0.5*v(weight_control))
rout drive amp_out 1k
rdriver amp_out 0 2k

vinj amp_load amp_out dc 0 ac 1
iinj 0 amp_out dc 0 ac 0
.csparam supply = 1.2
.csparam common_mode = 0.3
.csparam output_levels = 3
.csparam level_first = 0.32
.csparam level_step = 0.24
.csparam shift_output = 1
.include benches/include/loop_margin.sp
.end
