integrator output noise in the compute phase
.option method=gear reltol=1e-4
.include circuits/integrator.sp
.include circuits/column_row.sp
.include benches/include/bench_sources.sp
.include benches/include/loop_fixture.sp

vsupply vdd 0 {vdd}
vrst rst 0 0
vrstb rst_b 0 {vdd}
vpre pre 0 0
vpreb pre_b 0 {vdd}
vcmp cmp 0 {vdd}
vcmpb cmp_b 0 0
vrow row 0 {vdd}

* every weight one, the lowest feedback factor
vbl bl 0 {vdd}
vblb blb 0 0

* loop closed at the op-amp output
xfixture amp amp sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd loop_fixture

* dc-only path that holds the output at mid scale, open at every frequency of the band
.param output_level = 0.56
lfix out fixture 1g
vshift fixture sum dc {output_level - vcm}

* temperature for kT/C
btemp celsius 0 v=temper

.csparam mid_scale = {output_level}
.csparam load_cap = 200f
.csparam feedback_cap = 400f

.control
op

* output noise, referred to the op-amp's positive input through the vcm source
* each noise input gets an ac value, because without one ngspice stops the noise analysis unconverged
alter v.xfixture.xsrc.vcmsrc acmag = 1
noise v(out) v.xfixture.xsrc.vcmsrc dec 20 1k 10g 1

* ladder tap noise, where the rsil units dominate
alter v.xfixture.xsrc.vhisrc acmag = 1
noise v(xfixture.vtrim) v.xfixture.xsrc.vhisrc dec 1 1meg 10meg 1

setplot op1
let level = 0
let level = v(out)
let kelvin_temp = v(celsius) + 273.15
let points = 0
let points = length(noise1.frequency)
let density = 0
let spot = 0
let k = 0
while k lt points
  if noise1.frequency[k] ge 0.999e6
    let spot = noise1.frequency[k]
    let density = noise1.inoise_spectrum[k]
    break
  end
  let k = k + 1
end
let total = 0
let total = noise2.onoise_total
* ngspice's per-device totals of the osdi models in noise2 exceed the whole output noise, so single sources are read
let switch_channel = 0
let switch_channel = noise2.onoise_total_n.xfixture.xint.xcmp.xn.nsg13_lv_nmos_idid
let ladder_unit = 0
let ladder_unit = "noise4.onoise_total_n.xfixture.xladder.xr16.nr1_body thermal noise"

* check that each kind of device makes noise, since a model without it stays silent
let valid = 1
if abs(level - mid_scale) gt 20m
  echo "error: output at $&level V, not at mid scale"
  let valid = 0
end
if switch_channel le 0
  echo "error: no channel noise from the compute switch"
  let valid = 0
end
if ladder_unit le 0
  echo "error: no thermal noise from the ladder's rsil units"
  let valid = 0
end
if points ne 141
  echo "error: output noise spectrum has $&points points, not 141"
  let valid = 0
end
if abs(spot/1e6 - 1) gt 0.01
  echo "error: no 1 MHz point in the output noise spectrum"
  let valid = 0
end
if density le 0
  echo "error: no input-referred density at 1 MHz"
  let valid = 0
end
if total le 0
  echo "error: no integrated output noise"
  let valid = 0
end

if valid = 1
  let output_noise_uv = total*1e6
  let input_density_nv = density*1e9
  let load_ktc_uv = sqrt(boltz*kelvin_temp/load_cap)*1e6
  let feedback_ktc_uv = sqrt(boltz*kelvin_temp/feedback_cap)*1e6
  echo "output noise from 1 kHz to 10 GHz, input density at 1 MHz, kT/C of the 200 fF load and of Cf"
  echo "output_noise_uv = $&output_noise_uv"
  echo "input_density_nv = $&input_density_nv"
  echo "load_ktc_uv = $&load_ktc_uv"
  echo "feedback_ktc_uv = $&feedback_ktc_uv"
end
.endc
.end
