.control
save out
tran 0.5n 800n
compose counts values $&count0 $&count1 $&count2 $&count3 $&count4 $&count5 $&count6 $&count7
let worst = 0
let failed = 0
let index = 0
while index lt 8
  let sample_time = index*100n + 98n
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
if failed = 0
  let worst_error_mv = worst*1000
  echo "worst_error_mv = $&worst_error_mv"
end
.endc
