reset after a full-scale conversion, with the op-amp and the summing node's loads
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp
.csparam supply = {vdd}

* the integrator with its op-amp, sixteen rows with weights of one, the ladder at code 16,
* the load and the latch, switched by the phase generator from the tester's clock
vclk clk_source 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)
rclk clk_source clk 50
vtest test 0 0
xphase clk test rst rst_b pre pre_b cmp cmp_b row strobe vdd 0 phase_generator

* every row steps in every compute phase
vbl bl 0 {vdd}
vblb blb 0 0
xfixture amp_out amp_out sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd loop_fixture

.control
save sum out pre rst
tran 0.2n 150n

* the reset from 100 ns: out recharges from 0.32 V through the tree and S_pre, and the
* summing node recovers from the rows' fall, each against its level just before S_rst opens
let half = 0.5*supply
let pre_close = -1
let rst_open = -1
meas tran pre_close when v(pre)=$&half rise=1 td=100n
meas tran rst_open when v(rst)=$&half fall=1 td=140n
if pre_close gt 0 & rst_open gt pre_close
  let end_time = rst_open - 0.5n
  meas tran out_end find v(out) at=$&end_time
  meas tran sum_end find v(sum) at=$&end_time
  let out_error = abs(v(out) - out_end)
  let sum_error = abs(v(sum) - sum_end)
  let out_settled = -1
  let sum_settled = -1
  meas tran out_settled when out_error=1e-4 cross=last from=100n to=$&end_time
  meas tran sum_settled when sum_error=1e-4 cross=last from=100n to=$&end_time
  if out_settled gt 0 & sum_settled gt 0
    let recharge_ns = (out_settled - pre_close)*1e9
    let sum_settle_ns = (sum_settled - 100n)*1e9
    let reset_margin_ns = (rst_open - sum_settled)*1e9
    echo "recharge_ns = $&recharge_ns"
    echo "sum_settle_ns = $&sum_settle_ns"
    echo "reset_margin_ns = $&reset_margin_ns"
  end
end
.endc
.end
