latch against the self-test windows
.option method=gear reltol=3e-4

vsup vdd 0 {vdd}
* own supply for the latch so its current reads alone
vlatch vdd_latch 0 {vdd}

* one strobe each 60 ns, 30 ns high, from a driver like the phase generator output stage
vstrobe strobe_in 0 pulse({vdd} 0 20n 200p 200p 29.8n 60n)
xdrv strobe_in strobe vdd 0 inv wn=1u wp=2u

* out for each strobe: a first one that sets the latch low, then for 0.80, 0.56 and 0.32 V
* 10 mV inside vth_lo, 10 mV outside it, 10 mV outside vth_hi and 10 mV inside it
* each level is set 30 ns before its strobe
vout out_source 0 pwl(0 0.700
+ 50n 0.700 51n 0.795 110n 0.795 111n 0.775 170n 0.775 171n 0.825 230n 0.825 231n 0.805
+ 290n 0.805 291n 0.555 350n 0.555 351n 0.535 410n 0.535 411n 0.585 470n 0.585 471n 0.565
+ 530n 0.565 531n 0.315 590n 0.315 591n 0.295 650n 0.295 651n 0.345 710n 0.345 711n 0.325)
rout out_source out 2k
xload out 0 cap_cmim w=11.5u l=11.5u

* windows 15 mV either side of each level, from the tester through the column's threshold select
vthlo vth_lo_source 0 pwl(0 0.785 290n 0.785 291n 0.545 530n 0.545 531n 0.305)
vthhi vth_hi_source 0 pwl(0 0.815 290n 0.815 291n 0.575 530n 0.575 531n 0.335)
rvthlo vth_lo_source vth_lo 200
cvthlo vth_lo 0 2p
rvthhi vth_hi_source vth_hi 200
cvthhi vth_hi 0 2p
vthrsel thr_sel_source 0 pwl(0 0 170n 0 171n {vdd} 290n {vdd} 291n 0 410n 0 411n {vdd}
+ 530n {vdd} 531n 0 650n 0 651n {vdd})
rthrsel thr_sel_source thr_sel 100
xselect thr_sel vth_lo vth_hi vth vdd 0 threshold_select
cwire_vth vth 0 5f

xdut out vth strobe decision vdd_latch 0 strongarm_latch
cdecision decision 0 10f

.control
save vdd strobe decision i(vlatch)
tran 1n 836n

* each decision is read 25 ns after its strobe rises, as the column bench reads it
* the expected levels alternate, so a decision that was not made reads wrong
compose expected values 0 1 0 1 0 1 0 1 0 1 0 1 0
let half = v(vdd)[0]/2
let wrong = 0
let index = 0
while index lt length(expected)
  let strobe_rise = 20n + index*60n
  let sample_time = strobe_rise + 25n
  let before = -1
  let level = -1
  meas tran before find v(decision) at=$&strobe_rise
  meas tran level find v(decision) at=$&sample_time
  let decided = level gt half
  let held = before gt half
  if index gt 0
    if before lt -0.5 or level lt -0.5 or decided ne expected[index] or held eq expected[index]
      let wrong = wrong + 1
    end
  end
  let index = index + 1
end

echo "wrong_decisions = $&wrong"

* latch supply current with strobe low, from 20 ns after the last strobe falls
let idle = 1
meas tran idle avg i(vlatch) from=790n to=835n
if idle lt 0.5
  let idle_current_na = -idle*1e9
  echo "idle_current_na = $&idle_current_na"
end
.endc
.end
