.control
save out
tran 0.5n 1.7u

* conversion k carries the count order_k and is read where the load samples it
compose order values $&order0 $&order1 $&order2 $&order3 $&order4 $&order5 $&order6 $&order7 $&order8
+ $&order9 $&order10 $&order11 $&order12 $&order13 $&order14 $&order15 $&order16
let samples = vector(17)
let seen = vector(17)*0
let failed = 0
let conversion = 0
while conversion lt 17
  let sample_time = conversion*100n + 98n
  let sample = 0
  meas tran sample find v(out) at=$&sample_time
  let count = order[conversion]
  if sample gt 0
    let samples[count] = sample
    let seen[count] = 1
    echo "inl_point count $&count output $&sample"
  else
    let failed = 1
  end
  let conversion = conversion + 1
end
if mean(seen) lt 1
  let failed = 1
end

* deviation from the line through counts 0 and 16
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
