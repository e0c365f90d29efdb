charge that the reset leaves on the summing node, read at the output
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp

* the integrator with its op-amp, sixteen rows with weights of one, the ladder at code 16,
* the load and the latch, switched by the phase generator from the tester's clock
vclk clk_source 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)
rclk clk_source clk 50
vtest test 0 0
xphase clk test rst rst_b pre pre_b cmp cmp_b row_phase strobe vdd 0 phase_generator

* no row steps, so the output is the reset level and what the reset left on the summing node
vrow row 0 0
vbl bl 0 {vdd}
vblb blb 0 0
xfixture amp_out amp_out sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd loop_fixture
crow row_phase 0 60f

.control
save out
tran 0.5n 200n

* the second conversion, after a zero one, read where the load samples it at 198 ns
let out_final = 0
meas tran out_final find v(out) at=198n
if out_final gt 0.7
  let zero_offset_mv = (out_final - 0.8)*1000
  let reset_charge_fc = -0.4*zero_offset_mv
  echo "zero_offset_mv = $&zero_offset_mv"
  echo "reset_charge_fc = $&reset_charge_fc"
end
.endc
.end
