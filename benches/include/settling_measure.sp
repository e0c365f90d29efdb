.control
save out
tran 0.5n 200n

* the step starts with the clk fall at 45.1 ns, and the load samples out at 98 ns of a 100 ns period
* settled value and drift over the last 40 ns of the held compute phase
meas tran start find v(out) at=44n
meas tran early avg v(out) from=160n to=180n
meas tran final avg v(out) from=180n to=200n
meas tran sample find v(out) at=98n
let step_mv = (start - final)*1000
let drift_mv = abs(early - final)*1000
let sample_error_mv = abs(sample - final)*1000
echo "step_mv = $&step_mv"
echo "settled_drift_mv = $&drift_mv"

* a reference that still drifts by a tenth of the band is no settled value
if drift_mv lt 0.3
  echo "sample_error_mv = $&sample_error_mv"

  * a settling time only for the full-scale step, within 15 mV of 480 mV
  if abs(step_mv - 480) le 15
    let upper = final + 3m
    let lower = final - 3m
    let last_upper = 0
    let last_lower = 0
    meas tran last_upper when v(out)=upper cross=last from=45.1n to=200n
    meas tran last_lower when v(out)=lower cross=last from=45.1n to=200n
    let last = last_upper
    if last_lower gt last_upper
      let last = last_lower
    end
    if last gt 45.1n
      let settling_ns = (last - 45.1n)*1e9
      echo "settling_ns = $&settling_ns"
    end
  end
end

* waveform and band for the plots
let point = 0
while point lt length(time)
  let point_s = time[point]
  let point_v = v(out)[point]
  echo "settling_point time $&point_s output $&point_v"
  let point = point + 1
end
echo "settling_band final $&final"
.endc
