switch on-resistance and off capacitance

vdd vdd 0 {vdd}
vsweep a 0 0.5
vlow low 0 0
vhigh high 0 {vdd}

* phase drivers, every switch held on
xdrvon low on vdd 0 inv wn=1u wp=2u
xdrvonb high on_b vdd 0 inv wn=1u wp=2u

* each switch closes a loop with a 1 mV source, so the source current gives the on-resistance
xcmp a bcmp on on_b vdd 0 switch wn=8u lnmos=1u wp=8u lp=0.13u
vcmp bcmp a -1m
xrst a brst on on_b vdd 0 switch wn=2u lnmos=0.13u wp=0.5u lp=0.13u
vrst brst a -1m
xpre a bpre on on_b vdd 0 switch wn=1u lnmos=0.13u wp=16u lp=0.13u
vpre bpre a -1m
xthr a bthr on on_b vdd 0 switch wn=1u lnmos=0.5u wp=2u lp=0.2u
vthr bthr a -1m

* s_cmp capacitance at out, open at the reset level and closed in compute
vreset amp 0 0.8
xcoff amp outoff on_b on vdd 0 switch wn=8u lnmos=1u wp=8u lp=0.13u
vcoff outoff 0 dc 0.8 ac 1
xcon float outon on on_b vdd 0 switch wn=8u lnmos=1u wp=8u lp=0.13u
vcon outon 0 dc 0.56 ac 1
rfloat float 0 1g

.option method=gear reltol=1e-4
.control
save all
dc vsweep 0.3 0.82 0.02
let vin = v(a)
let rcmp = 1m/abs(i(vcmp))
let rthr = 1m/abs(i(vthr))
let peak = vecmax(rcmp)
let index = 0
let at = 0
while index < length(rcmp)
  if rcmp[index] >= peak
    let at = vin[index]
  end
  let index = index + 1
end
let rrst = 1m/abs(i(vrst))
let rpre = 1m/abs(i(vpre))
echo "ron_max_ohm = $&peak"
echo "ron_peak_v = $&at"
let value = rcmp[0]
echo "ron_cmp_030_ohm = $&value"
let value = rcmp[13]
echo "ron_cmp_056_ohm = $&value"
let value = rcmp[26]
echo "ron_cmp_082_ohm = $&value"
let value = rrst[0]
echo "ron_rst_030_ohm = $&value"
let value = rpre[25]
echo "ron_pre_080_ohm = $&value"
let value = vecmax(rthr)
echo "ron_thr_max_ohm = $&value"

ac lin 1 1meg 1meg
let value = abs(imag(i(vcoff)))/(2*pi*1e6)*1e15
echo "cap_cmp_open_out_ff = $&value"
let value = abs(imag(i(vcon)))/(2*pi*1e6)*1e15
echo "cap_cmp_closed_ff = $&value"
.endc
.end
