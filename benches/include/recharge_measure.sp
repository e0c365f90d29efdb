.control
save clk rst pre sum out
tran 0.2n 400n

* edges of the first period and of the held reset
let half = 0.5*supply
let clk_fall = -1
let rst_fall = -1
let clk_rise = -1
let pre_close = -1
meas tran clk_fall when v(clk)=$&half fall=1
meas tran rst_fall when v(rst)=$&half fall=1
meas tran clk_rise when v(clk)=$&half rise=1
if clk_rise gt 0
  meas tran pre_close when v(pre)=$&half rise=1 td=$&clk_rise
end

* the previous conversion's output, 1 ns before its reset
if clk_rise gt 1n
  let previous_time = clk_rise - 1n
  let previous_out = -1
  meas tran previous_out find v(out) at=$&previous_time
  if previous_out gt 0
    echo "previous_out = $&previous_out"
  end
end

* held references
* Each is the mean over the last 50 ns of the hold, and it is kept only if it differs from
* the mean 100 ns earlier by less than a tenth of the 0.1 mV band, to avoid judging a tail
* that is still moving.
let sum_held = -1
let sum_before = -1
let out_held = -1
let out_before = -1
meas tran sum_held avg v(sum) from=350n to=400n
meas tran sum_before avg v(sum) from=250n to=300n
meas tran out_held avg v(out) from=350n to=400n
meas tran out_before avg v(out) from=250n to=300n
let held = 0
if sum_held gt 0 & sum_before gt 0 & out_held gt 0 & out_before gt 0
  if abs(sum_held - sum_before) lt 1e-5 & abs(out_held - out_before) lt 1e-5
    let held = 1
  end
end

* S_rst of a normal 45 ns reset opens as long after its clk fall as in the first period
if held = 1 & clk_fall gt 0 & rst_fall gt clk_fall & clk_rise gt rst_fall & pre_close gt clk_rise
  let rst_open = clk_rise + 45n + rst_fall - clk_fall
  let out_error = abs(v(out) - out_held)
  let sum_error = abs(v(sum) - sum_held)
  let out_settled = -1
  let sum_settled = -1
  let sum_at_open = -1
  meas tran out_settled when out_error=1e-4 cross=last from=$&clk_rise to=400n
  meas tran sum_settled when sum_error=1e-4 cross=last from=$&clk_rise to=400n
  meas tran sum_at_open find v(sum) at=$&rst_open
  if out_settled gt pre_close
    let recharge_ns = (out_settled - pre_close)*1e9
    echo "recharge_ns = $&recharge_ns"
  end
  if sum_settled gt clk_rise
    let sum_settle_ns = (sum_settled - clk_rise)*1e9
    let reset_margin_ns = (rst_open - sum_settled)*1e9
    echo "sum_settle_ns = $&sum_settle_ns"
    echo "reset_margin_ns = $&reset_margin_ns"
  end
  if sum_at_open gt 0
    let sum_error_mv = (sum_at_open - sum_held)*1000
    echo "sum_error_mv = $&sum_error_mv"
  end
end
.endc
