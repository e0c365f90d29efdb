reset recharge of out through the trim tree and s_pre

vdd vdd 0 {vdd}

* reference stand-ins, 10 ohm each with 2 pF at the pins
vhi hisource 0 0.808
rhi hisource vrst_hi 10
xchi vrst_hi 0 cap_cmim w=36.46u l=36.46u
vlo losource 0 0.792
rlo losource vrst_lo 10
xclo vrst_lo 0 cap_cmim w=36.46u l=36.46u

* code 16 through 1 kohm
vzero zero 0 0
vone one 0 {vdd}
rtrim0 zero trim0 1k
rtrim1 zero trim1 1k
rtrim2 zero trim2 1k
rtrim3 zero trim3 1k
rtrim4 one trim4 1k
xladder vrst_hi vrst_lo trim0 trim1 trim2 trim3 trim4 vtrim vdd 0 trim_ladder

* phase drivers
* the pass gate matches the delay of the first inverter, so on falls as on_b rises
.subckt phasepair phase on on_b vdd vss wn=1.4u wp=2.8u
rin phase in 1k
xfirst in inb vdd vss inv wn=0.5u wp=1u
xpassn in vdd mid vss sg13_lv_nmos w=0.5u l=0.13u
xpassp in vss mid vdd sg13_lv_pmos w=1u l=0.13u
xon inb on vdd vss inv wn={wn} wp={wp}
xonb mid on_b vdd vss inv wn={wn} wp={wp}
.ends phasepair

* s_cmp holds out at 0.32 V until 2 ns, s_pre closes at 5 ns
vcompute compute 0 pulse({vdd} 0 2n 200p 200p 100n 200n)
vreset reset 0 pulse(0 {vdd} 5n 200p 200p 100n 200n)
xdcmp compute cmp cmp_b vdd 0 phasepair
xdpre reset pre pre_b vdd 0 phasepair
vamp amp_out 0 0.32
xcmp amp_out out cmp cmp_b vdd 0 switch wn=8u lnmos=1u wp=8u lp=0.13u
xpre vtrim out pre pre_b vdd 0 switch wn=1u lnmos=0.13u wp=16u lp=0.13u

* sampling load and cf to the summing node
xload out 0 cap_cmim w=11.5u l=11.5u
vsum inn 0 {vcm}
xcf out inn cap_cmim w=16.28u l=16.28u

.option method=gear reltol=1e-4
.control
save vdd out vtrim pre
tran 10p 45n 0 10p
meas tran start when v(pre)={vdd[0]/2} rise=1
meas tran final find v(out) at=45n
let error = abs(v(out) - final)
meas tran settled when error=1e-4 cross=last
let value = (settled - start)*1e9
echo "recharge_ns = $&value"
let value = final*1e3
echo "out_final_mv = $&value"
.endc
.end
