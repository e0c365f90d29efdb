.control
save out
tran 0.5n 800n

* conversions zero, zero, full, full, zero, half, full, half, read where the load samples
compose counts values 0 0 16 16 0 8 16 8
let samples = vector(8)
let failed = 0
let index = 0
while index lt 8
  let sample_time = index*100n + 98n
  let sample = 0
  meas tran sample find v(out) at=$&sample_time
  let ideal = 0.8 - 0.03*counts[index]
  if abs(sample - ideal) lt 15m
    let samples[index] = sample
    echo "memory_point conversion $&index output $&sample"
  else
    let failed = 1
  end
  let index = index + 1
end

* each count after a full-scale conversion against the same count after a zero one,
* and the first conversion after the operating point against a zero after a zero
if failed = 0
  let zero_mv = (samples[4] - samples[1])*1000
  let half_mv = (samples[7] - samples[5])*1000
  let full_mv = (samples[3] - samples[2])*1000
  let first_mv = (samples[0] - samples[1])*1000
  let memory = abs(zero_mv)
  if abs(half_mv) gt memory
    let memory = abs(half_mv)
  end
  if abs(full_mv) gt memory
    let memory = abs(full_mv)
  end
  if abs(first_mv) gt memory
    let memory = abs(first_mv)
  end
  echo "memory_zero_mv = $&zero_mv"
  echo "memory_half_mv = $&half_mv"
  echo "memory_full_mv = $&full_mv"
  echo "first_conversion_mv = $&first_mv"
  echo "memory_mv = $&memory"
end
.endc
