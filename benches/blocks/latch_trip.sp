latch trip point at three common modes
.option method=gear reltol=3e-4
.param cm=0.56 vd=0

vsup vdd 0 {vdd}

* column output, 200 fF of cap_cmim behind about 2 kOhm
vinp inp_src 0 {cm+vd/2}
rinp inp_src inp 2k
xcout inp 0 cap_cmim w=11.5u l=11.5u

* threshold node behind its 1 kOhm switch
vinn inn_src 0 {cm-vd/2}
rinn inn_src inn 1k
cinn inn 0 10f

* one strobe from a driver like the phase generator output stage
* The decision is read 20 ns after the strobe, 3 ns after the latest decision that the latch bench finds.
vstrobe strobe_in 0 pulse({vdd} 0 5n 200p 200p 29.8n 100n)
xdrv strobe_in strobe vdd 0 inv wn=1u wp=2u

xdut inp inn strobe decision vdd 0 strongarm_latch
cdecision decision 0 5f

.control
save decision vdd

* search state, made before the first run so that it outlives each run's plot
compose levels values 0.32 0.56 0.80
let trips = vector(3)
let found = vector(3)*0
let span = 16m
let steps = 9
let level = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let sample = 0
let high_side = 0
let valid = 0

let index = 0
while index lt 3
  let level = levels[index]
  alterparam cm = $&level

  * both ends of the span must decide their own way
  let valid = 1
  let low = -span
  let high = span
  alterparam vd = $&low
  reset
  tran 0.2n 26n
  let sample = -1
  meas tran sample find v(decision) at=25n
  if sample lt -0.5 or sample gt v(vdd)[0]/2
    let valid = 0
  end
  alterparam vd = $&high
  reset
  tran 0.2n 26n
  let sample = -1
  meas tran sample find v(decision) at=25n
  if sample lt v(vdd)[0]/2
    let valid = 0
  end

  * halve the bracket, low end decides low and high end decides high
  let step = 0
  while step lt steps
    if valid = 0
      break
    end
    let middle = (low + high)/2
    alterparam vd = $&middle
    reset
    tran 0.2n 26n
    let sample = -1
    meas tran sample find v(decision) at=25n
    if sample lt -0.5
      let valid = 0
    end
    let high_side = sample gt v(vdd)[0]/2
    if high_side = 1
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end

  let trips[index] = (low + high)/2
  let found[index] = valid
  let index = index + 1
end

* inp less inn at the trip point, positive when inp must lead inn for a high decision
let offset_low_mv = trips[0]*1e3
let offset_mid_mv = trips[1]*1e3
let offset_high_mv = trips[2]*1e3
if found[0] = 1
  echo "offset_low_mv = $&offset_low_mv"
end
if found[1] = 1
  echo "offset_mid_mv = $&offset_mid_mv"
end
if found[2] = 1
  echo "offset_high_mv = $&offset_high_mv"
end
.endc
.end
