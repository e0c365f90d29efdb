strongarm latch bench
.option method=gear reltol=1e-4
.param od=5m

vsup vdd 0 {vdd}

* column output, 200 fF of cap_cmim behind about 2 kOhm
vinp inp_src 0 pwl(
+ 0 0.535 80n 0.535 81n {0.30+od/2} 140n {0.30+od/2}
+ 141n {0.30-od/2} 200n {0.30-od/2} 201n {0.56+od/2} 260n {0.56+od/2}
+ 261n {0.56-od/2} 320n {0.56-od/2} 321n {0.82+od/2} 380n {0.82+od/2}
+ 381n {0.82-od/2})
rinp inp_src inp 2k
xcout inp 0 cap_cmim w=11.5u l=11.5u

* threshold node behind its 1 kOhm switch
vinn inn_src 0 pwl(
+ 0 0.585 80n 0.585 81n {0.30-od/2} 140n {0.30-od/2}
+ 141n {0.30+od/2} 200n {0.30+od/2} 201n {0.56-od/2} 260n {0.56-od/2}
+ 261n {0.56+od/2} 320n {0.56+od/2} 321n {0.82-od/2} 380n {0.82-od/2}
+ 381n {0.82+od/2})
rinn inn_src inn 1k
cinn inn 0 10f

* strobe from a driver like the phase generator output stage, 30 ns high every 60 ns
vstrobe strobe_in 0 pulse({vdd} 0 40n 200p 200p 29.8n 60n)
xdrv strobe_in strobe vdd 0 inv wn=1u wp=2u

xdut inp inn strobe decision vdd 0 strongarm_latch
cdecision decision 0 5f

.control
save vdd inp inn inp_src inn_src strobe decision
tran 0.05n 440n

let vs = v(vdd)[0]
let lhalf = 0.5*vs
let kick_p = v(inp) - v(inp_src)
let kick_n = v(inn) - v(inn_src)

* first strobe sets the latch low, then plus and minus od at 0.30, 0.56 and 0.82 V
* a decision counts when it is on its side 25 ns after the strobe, as the column reads it
let wrong = 0
let failures = 0
let worst = 0
let kick_inp = 0
let kick_inn = 0
let kick_eval = 0
let k = 1
while k lt 7
  let tstart = 40n + k*60n - 1n
  let tend = tstart + 38n
  let expect_high = k - 2*floor(k/2)

  let ts = -1
  meas tran ts when v(strobe)=$&lhalf rise=1 td=$&tstart
  if ts lt tstart
    let failures = failures + 1
    let ts = tstart + 1n
  end
  let tcheck = ts + 25n

  * the previous decision is still held when the strobe rises
  let dstart = -1
  let dcheck = -1
  meas tran dstart find v(decision) at=$&ts
  meas tran dcheck find v(decision) at=$&tcheck
  if dstart lt -0.5 or dcheck lt -0.5
    let failures = failures + 1
  end
  let decided_high = dcheck gt lhalf
  let held_high = dstart gt lhalf
  if decided_high ne expect_high
    let wrong = wrong + 1
  end

  * time the edge only where one exists, so no when-measure can fail
  let td = -1
  if decided_high eq expect_high and held_high ne expect_high
    if expect_high = 1
      meas tran td when v(decision)=$&lhalf rise=1 td=$&ts
    else
      meas tran td when v(decision)=$&lhalf fall=1 td=$&ts
    end
  end
  if td lt ts or td gt tcheck
    let failures = failures + 1
  else
    let delay = td - ts
    if delay gt worst
      let worst = delay
    end
  end

  * kickback over the whole strobe and over the evaluation alone
  let tevalend = ts + 25n
  let kp_hi = 10
  let kp_lo = 10
  let kn_hi = 10
  let kn_lo = 10
  let ke_hi = 10
  let ke_lo = 10
  meas tran kp_hi max kick_p from=$&tstart to=$&tend
  meas tran kp_lo min kick_p from=$&tstart to=$&tend
  meas tran kn_hi max kick_n from=$&tstart to=$&tend
  meas tran kn_lo min kick_n from=$&tstart to=$&tend
  meas tran ke_hi max kick_p from=$&tstart to=$&tevalend
  meas tran ke_lo min kick_p from=$&tstart to=$&tevalend
  let kicks = vector(6)
  let kicks[0] = kp_hi
  let kicks[1] = kp_lo
  let kicks[2] = kn_hi
  let kicks[3] = kn_lo
  let kicks[4] = ke_hi
  let kicks[5] = ke_lo
  if vecmax(kicks) gt 5
    let failures = failures + 1
  else
    let ke = max(abs(ke_hi), abs(ke_lo))
    if ke gt kick_eval
      let kick_eval = ke
    end
    let kp = max(abs(kp_hi), abs(kp_lo))
    let kn = max(abs(kn_hi), abs(kn_lo))
    if kp gt kick_inp
      let kick_inp = kp
    end
    if kn gt kick_inn
      let kick_inn = kn
    end
  end
  let k = k + 1
end

let decision_time_ns = worst*1e9
let kickback_inp_mv = kick_inp*1e3
let kickback_inn_mv = kick_inn*1e3
let kickback_inp_eval_mv = kick_eval*1e3
echo "wrong_decisions = $&wrong"
echo "measure_failures = $&failures"
echo "decision_time_ns = $&decision_time_ns"
echo "kickback_inp_mv = $&kickback_inp_mv"
echo "kickback_inp_eval_mv = $&kickback_inp_eval_mv"
echo "kickback_inn_mv = $&kickback_inn_mv"
.endc
.end
