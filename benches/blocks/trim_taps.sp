trim ladder tap accuracy

vdd vdd 0 {vdd}

* reference stand-ins, 10 ohm each with 2 pF at the pins
vhi hisource 0 0.808
rhi hisource vrst_hi 10
xchi vrst_hi 0 cap_cmim w=36.46u l=36.46u
vlo losource 0 0.792
rlo losource vrst_lo 10
xclo vrst_lo 0 cap_cmim w=36.46u l=36.46u

* code inputs through 1 kohm, a bit set by the gain of its source
vone one 0 {vdd}
etrim0 code0 0 one 0 0
etrim1 code1 0 one 0 0
etrim2 code2 0 one 0 0
etrim3 code3 0 one 0 0
etrim4 code4 0 one 0 0
rtrim0 code0 trim0 1k
rtrim1 code1 trim1 1k
rtrim2 code2 trim2 1k
rtrim3 code3 trim3 1k
rtrim4 code4 trim4 1k

xladder vrst_hi vrst_lo trim0 trim1 trim2 trim3 trim4 vtrim vdd 0 trim_ladder

* s_pre closed into the 200 fF sampling load
vphase phase 0 {vdd}
xdrvb phase pre_b vdd 0 inv
xdrv pre_b pre vdd 0 inv
xpre vtrim out pre pre_b vdd 0 switch wn=1u lnmos=0.13u wp=16u lp=0.13u
xload out 0 cap_cmim w=11.5u l=11.5u

* probe for the output resistance of tap and tree
iprobe 0 vtrim dc 0 ac 1

.option method=gear reltol=1e-4
.control
save vtrim vrst_hi vrst_lo i(vhi)

* code 0
op
let value = (v(vtrim) - 0.792)*1e6
echo "tap_error_code0_uv = $&value"
let value = (v(vtrim) - v(vrst_lo))*1e6
echo "tap_ratio_error_code0_uv = $&value"
let value = abs(i(vhi))*1e6
echo "ladder_current_ua = $&value"
let value = (v(vrst_hi) - v(vrst_lo))/(32*abs(i(vhi)))
echo "unit_ohm = $&value"
ac lin 1 1k 1k
let value = abs(v(vtrim))
echo "tap_tree_code0_ohm = $&value"

* code 16
alter etrim4 gain = 1
op
let value = (v(vtrim) - 0.800)*1e6
echo "tap_error_code16_uv = $&value"
let value = (v(vtrim) - (v(vrst_lo) + 16*(v(vrst_hi) - v(vrst_lo))/32))*1e6
echo "tap_ratio_error_code16_uv = $&value"
ac lin 1 1k 1k
let value = abs(v(vtrim))
echo "tap_tree_code16_ohm = $&value"

* code 31
alter etrim0 gain = 1
alter etrim1 gain = 1
alter etrim2 gain = 1
alter etrim3 gain = 1
op
let value = (v(vtrim) - 0.8075)*1e6
echo "tap_error_code31_uv = $&value"
let value = (v(vtrim) - (v(vrst_lo) + 31*(v(vrst_hi) - v(vrst_lo))/32))*1e6
echo "tap_ratio_error_code31_uv = $&value"
ac lin 1 1k 1k
let value = abs(v(vtrim))
echo "tap_tree_code31_ohm = $&value"
.endc
.end
