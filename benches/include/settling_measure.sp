.control
save out
tran 0.5n 100n

* the step starts with the clk fall at 45.1 ns, and its final value is where the load samples out at 98 ns
meas tran start find v(out) at=44n
meas tran final find v(out) at=98n
let step_mv = (start - final)*1000
let upper = final + 3m
let lower = final - 3m
let last_upper = 0
let last_lower = 0
meas tran last_upper when v(out)=upper cross=last from=45.1n to=98n
meas tran last_lower when v(out)=lower cross=last from=45.1n to=98n
let last = last_upper
if last_lower gt last_upper
  let last = last_lower
end
if last_upper gt 0
  let settling_ns = (last - 45.1n)*1e9
  echo "settling_ns = $&settling_ns"
end
echo "step_mv = $&step_mv"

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
