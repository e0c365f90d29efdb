.control
save out
tran 0.5n 1.8u
let samples = vector(17)
let count = 0
let failed = 0
while count lt 17
  * count 0 is the second conversion, since the first after the operating point is left out
  let sample_time = count*100n + 198n
  let sample = 0
  meas tran sample find v(out) at=$&sample_time
  if sample gt 0
    let samples[count] = sample
    echo "inl_point count $&count output $&sample"
  else
    let failed = 1
  end
  let count = count + 1
end
if failed = 0
  let full_scale = samples[0] - samples[16]
  let inl = 0
  let count = 0
  while count lt 17
    let line = samples[0] - full_scale*count/16
    let deviation = abs(samples[count] - line)
    if deviation gt inl
      let inl = deviation
    end
    let count = count + 1
  end
  let inl_mv = inl*1000
  let full_scale_mv = full_scale*1000
  echo "inl_mv = $&inl_mv"
  echo "full_scale_mv = $&full_scale_mv"
end
.endc
