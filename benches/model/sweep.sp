.option method=gear reltol=1e-4
.include benches/include/sweep_stimulus.sp

.control
save out
tran 0.5n 1.8u
let count = 0
while count lt 17
  let sample_time = count*100n + 198n
  let sample = -1
  meas tran sample find v(out) at=$&sample_time
  if sample gt 0
    echo "out_count_$&count = $&sample"
  end
  let count = count + 1
end
.endc
