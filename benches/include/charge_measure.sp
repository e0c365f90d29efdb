* switch edges at half the supply, the first period for the calibration, the second for the figures
let half = supply/2
let rst_first = 0
let pre_first = 0
let cmp_first = 0
let rst_edge = 0
let pre_edge = 0
let cmp_edge = 0
meas tran rst_first when v(rst)=half fall=1
meas tran pre_first when v(pre)=half fall=1
meas tran cmp_first when v(cmp)=half rise=1
meas tran rst_edge when v(rst)=half fall=2
meas tran pre_edge when v(pre)=half fall=2
meas tran cmp_edge when v(cmp)=half rise=2
let first_edges = rst_first gt 1n and pre_first gt rst_first and cmp_first gt pre_first and cmp_first lt 50n
let edges = rst_edge gt 100n and pre_edge gt rst_edge and cmp_edge gt pre_edge and cmp_edge lt 198n

* readings 1 ns before S_rst opens, between the two openings and before S_cmp closes
if first_edges
  let floating_first_time = (pre_first + cmp_first)/2
  meas tran sum_floating_first find v(sum) at=$&floating_first_time
  meas tran out_floating_first find v(out) at=$&floating_first_time
end
if edges
  let reset_time = rst_edge - 1n
  let isolated_time = (rst_edge + pre_edge)/2
  let floating_time = (pre_edge + cmp_edge)/2
  meas tran sum_reset find v(sum) at=$&reset_time
  meas tran out_reset find v(out) at=$&reset_time
  meas tran sum_isolated find v(sum) at=$&isolated_time
  meas tran out_isolated find v(out) at=$&isolated_time
  meas tran sum_floating find v(sum) at=$&floating_time
  meas tran out_floating find v(out) at=$&floating_time
  meas tran sum_sample find v(sum) at=198n
end
let out_sample = 0
meas tran out_sample find v(out) at=198n

* calibration run to the first S_cmp edge, 2 fC into sum from a quarter to half of the first gap
* S_pre and the trim tree pull out back too slowly to hold it during the pulse, so the capacitance
* is taken from the charge balance of sum with out's move included, as the charge below is.
let calibration_charge = 2f
let sum_capacitance = 0
if first_edges
  let gap = pre_first - rst_first
  let pulse_start = rst_first + gap/4
  let pulse_width = gap/4
  let pulse_level = calibration_charge/(pulse_width + 20p)
  set plain_plot = $curplot
  set calibration_time = "$&floating_first_time"
  alter @ical[pulse] = [ 0 $&pulse_level $&pulse_start 20p 20p $&pulse_width 1 ]
  tran 0.5n 50n
  meas tran sum_calibrated find v(sum) at=$calibration_time
  meas tran out_calibrated find v(out) at=$calibration_time

  * the new run is the current plot, so its readings go back as variables
  set sum_calibrated = "$&sum_calibrated"
  set out_calibrated = "$&out_calibrated"
  setplot $plain_plot
  let sum_step = $sum_calibrated - sum_floating_first
  let out_step = $out_calibrated - out_floating_first
  if sum_step gt 0
    let sum_capacitance = (calibration_charge + feedback_capacitance*out_step)/sum_step
    let sum_capacitance_ff = sum_capacitance*1e15
    echo "sum_capacitance_ff = $&sum_capacitance_ff"
  end
end

* charge left on sum at each opening edge, less what out couples onto it through Cf
if edges and sum_capacitance gt 0
  let rst_charge = sum_capacitance*(sum_isolated - sum_reset) - feedback_capacitance*(out_isolated - out_reset)
  let pre_charge = sum_capacitance*(sum_floating - sum_isolated) - feedback_capacitance*(out_floating - out_isolated)
  let reset_charge = rst_charge + pre_charge
  let rst_charge_fc = rst_charge*1e15
  let pre_charge_fc = pre_charge*1e15
  let reset_charge_fc = reset_charge*1e15
  echo "rst_charge_fc = $&rst_charge_fc"
  echo "pre_charge_fc = $&pre_charge_fc"
  echo "reset_charge_fc = $&reset_charge_fc"
end

* finite-gain shift of sum and offset of out at the sampling instant
if edges
  let finite_gain_shift_mv = (sum_sample - sum_reset)*1000
  echo "finite_gain_shift_mv = $&finite_gain_shift_mv"
end
if out_sample gt 0.7
  let zero_offset_mv = (out_sample - 0.8)*1000
  echo "zero_offset_mv = $&zero_offset_mv"
end

* charge balance of the isolated summing node, out's move = factor*shift - charge/Cf
if edges and sum_capacitance gt 0 and out_sample gt 0.7
  let sum_to_out_factor = sum_capacitance/feedback_capacitance
  let predicted = sum_to_out_factor*(sum_sample - sum_reset) - reset_charge/feedback_capacitance
  let offset_residual_mv = (out_sample - out_reset - predicted)*1000
  echo "sum_to_out_factor = $&sum_to_out_factor"
  echo "offset_residual_mv = $&offset_residual_mv"
end
