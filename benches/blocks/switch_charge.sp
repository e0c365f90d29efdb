switch charge injection onto 400 fF

vdd vdd 0 {vdd}
vphase phase 0 pulse({vdd} 0 5n 200p 200p 20n 40n)

* s_cmp at three output levels, s_rst at the summing node
vcmp030 amp030 0 0.30
vcmp056 amp056 0 0.56
vcmp082 amp082 0 0.82
vrst030 amprst 0 {vcm}

* phase drivers, one pair a switch
* the pass gate matches the delay of the first inverter, so on falls as on_b rises
.subckt phasepair phase on on_b vdd vss wn=1.2u wp=2.4u l=0.13u
rin phase in 1k
xfirst in inb vdd vss inv wn=0.5u wp=1u
xpassn in vdd mid vss sg13_lv_nmos w=0.5u l=0.13u
xpassp in vss mid vdd sg13_lv_pmos w=1u l=0.13u
xon inb on vdd vss inv wn={wn} wp={wp} l={l}
xonb mid on_b vdd vss inv wn={wn} wp={wp} l={l}
.ends phasepair
xd030 phase on030 onb030 vdd 0 phasepair
xd056 phase on056 onb056 vdd 0 phasepair
xd082 phase on082 onb082 vdd 0 phasepair
* s_rst has little gate load, so its pair has long devices to keep the edge near 100 ps
xdrst phase onrst onbrst vdd 0 phasepair wn=0.15u wp=0.3u l=0.35u
* weak pair for the slow end of the edge range
xdslow phase onslow onbslow vdd 0 phasepair wn=0.6u wp=1.2u

xcmp030 amp030 hold030 on030 onb030 vdd 0 switch wn=8u lnmos=1u wp=8u lp=0.13u
xcmp056 amp056 hold056 on056 onb056 vdd 0 switch wn=8u lnmos=1u wp=8u lp=0.13u
xcmp082 amp082 hold082 on082 onb082 vdd 0 switch wn=8u lnmos=1u wp=8u lp=0.13u
xcmpslow amp056 holdslow onslow onbslow vdd 0 switch wn=8u lnmos=1u wp=8u lp=0.13u
xrst amprst holdrst onrst onbrst vdd 0 switch wn=2u lnmos=0.13u wp=0.5u lp=0.13u

* 400 fF hold nodes
xc030 hold030 0 cap_cmim w=16.28u l=16.28u
xc056 hold056 0 cap_cmim w=16.28u l=16.28u
xc082 hold082 0 cap_cmim w=16.28u l=16.28u
xcslow holdslow 0 cap_cmim w=16.28u l=16.28u
xcrst holdrst 0 cap_cmim w=16.28u l=16.28u

.option method=gear reltol=1e-4
.control
save vdd hold030 hold056 hold082 holdslow holdrst on056 onslow onrst onb056
tran 5p 12n 0 5p
let high = 0.9*vdd[0]
let low = 0.1*vdd[0]

meas tran fall_cmp_s trig v(on056) val={high} fall=1 targ v(on056) val={low} fall=1
meas tran rise_cmp_b_s trig v(onb056) val={low} rise=1 targ v(onb056) val={high} rise=1
meas tran fall_slow_s trig v(onslow) val={high} fall=1 targ v(onslow) val={low} fall=1
meas tran fall_rst_s trig v(onrst) val={high} fall=1 targ v(onrst) val={low} fall=1
let value = fall_cmp_s*1e12
echo "edge_cmp_ps = $&value"
let value = rise_cmp_b_s*1e12
echo "edge_cmp_b_ps = $&value"
meas tran skew_s trig v(on056) val={vdd[0]/2} fall=1 targ v(onb056) val={vdd[0]/2} rise=1
let value = skew_s*1e12
echo "skew_cmp_ps = $&value"
let value = fall_slow_s*1e12
echo "edge_slow_ps = $&value"
let value = fall_rst_s*1e12
echo "edge_rst_ps = $&value"

* charge as 400 fF times the step, from before the edge to 6 ns after it
meas tran b030 find v(hold030) at=4.9n
meas tran a030 find v(hold030) at=11n
meas tran b056 find v(hold056) at=4.9n
meas tran a056 find v(hold056) at=11n
meas tran b082 find v(hold082) at=4.9n
meas tran a082 find v(hold082) at=11n
meas tran bslow find v(holdslow) at=4.9n
meas tran aslow find v(holdslow) at=11n
meas tran brst find v(holdrst) at=4.9n
meas tran arst find v(holdrst) at=11n
let value = (a030-b030)*400
echo "qinj_cmp_030_fc = $&value"
let value = (a056-b056)*400
echo "qinj_cmp_056_fc = $&value"
let value = (a082-b082)*400
echo "qinj_cmp_082_fc = $&value"
let value = (aslow-bslow)*400
echo "qinj_cmp_056_slow_edge_fc = $&value"
let value = (arst-brst)*400
echo "qinj_rst_030_fc = $&value"
.endc
.end
