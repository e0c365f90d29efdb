op-amp core loop gain in the compute phase
.option method=gear reltol=1e-4

* blocks around the core stay schematic
.include circuits/inv.sp
.include circuits/nand2.sp
.include circuits/nor2.sp
.include circuits/switch.sp
.include circuits/feedback_cap.sp
.include circuits/trim_ladder.sp
.include circuits/strongarm_latch.sp

.include benches/include/loop_compute.sp
.end
