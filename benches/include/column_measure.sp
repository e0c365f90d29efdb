.control
save out decision
* the last decision is read 25 ns after the strobe of period 15
tran 0.5n 1.53u

* outputs at the end of each compute phase against 0.8 V less 30 mV a counted row
compose periods values 0 1 2 3 4 6 8 10 12 14
compose counts values 8 0 6 16 16 16 8 8 0 0
let worst = 0
let failed = 0
let index = 0
while index lt length(periods)
  let sample_time = periods[index]*100n + 98n
  let sample = 0
  meas tran sample find v(out) at=$&sample_time
  if sample gt 0
    let count = counts[index]
    let error = abs(sample - (0.8 - 0.03*count))
    echo "count $&count: out $&sample"
    if error gt worst
      let worst = error
    end
  else
    let failed = 1
  end
  let index = index + 1
end

* latch decisions once each strobe has settled
compose strobes values 5 7 9 11 13 15
compose expected values 1 0 1 0 1 0
let wrong = 0
let index = 0
while index lt length(strobes)
  let sample_time = strobes[index]*100n + 25n
  let level = -1
  meas tran level find v(decision) at=$&sample_time
  if level lt 0
    let failed = 1
  end
  let decided = 0
  if level gt vdd_half
    let decided = 1
  end
  if decided ne expected[index]
    let wrong = wrong + 1
  end
  let index = index + 1
end

if failed = 0
  let worst_error_mv = worst*1000
  echo "worst_error_mv = $&worst_error_mv"
  echo "wrong_decisions = $&wrong"
end
.endc
