op-amp bias and headroom at its operating point
.option method=gear reltol=1e-4
.include benches/include/bench_sources.sp
xsrc vdd vref vcm vrst_hi vrst_lo ibias bench_sources

* dc loop through a large inductor holds the output at 0.32 V
lfix out fixture 1g
vshift fixture inn dc 0.02
cin inn 0 0.7p
vin inp vcm dc 0
xamp inp inn out ibias vdd 0 opamp
cload out 0 0.45p

.control
op
let tail_margin_mv = 1000*(@n.xamp.xm5a.nsg13_lv_pmos[vds] - @n.xamp.xm5a.nsg13_lv_pmos[vdss])
let load_margin_mv = 1000*(@n.xamp.xm7a.nsg13_lv_pmos[vds] - @n.xamp.xm7a.nsg13_lv_pmos[vdss])
let replica_source_margin_mv = 1000*(@n.xamp.xm11.nsg13_lv_pmos[vds] - @n.xamp.xm11.nsg13_lv_pmos[vdss])
let replica_headroom_mv = 1000*(v(vdd) - v(xamp.vrc))
let pair_margin_mv = 1000*(@n.xamp.xm2.nsg13_lv_pmos[vds] - @n.xamp.xm2.nsg13_lv_pmos[vdss])
let pair_cascode_margin_mv = 1000*(@n.xamp.xm2c.nsg13_lv_pmos[vds] - @n.xamp.xm2c.nsg13_lv_pmos[vdss])
let mirror_margin_mv = 1000*(@n.xamp.xm4.nsg13_lv_nmos[vds] - @n.xamp.xm4.nsg13_lv_nmos[vdss])
let mirror_cascode_margin_mv = 1000*(@n.xamp.xm4c.nsg13_lv_nmos[vds] - @n.xamp.xm4c.nsg13_lv_nmos[vdss])
let diode_cascode_margin_mv = 1000*(@n.xamp.xm3c.nsg13_lv_nmos[vds] - @n.xamp.xm3c.nsg13_lv_nmos[vdss])
let cascode_bias_margin_mv = 1000*(@n.xamp.xm12.nsg13_lv_pmos[vds] - @n.xamp.xm12.nsg13_lv_pmos[vdss])
let mirror_drain_mv = 1000*v(xamp.x4)
let second_stage_margin_mv = 1000*(v(out) - @n.xamp.xm6a.nsg13_lv_nmos[vdss])
* rc and m6 are drawn as units in parallel
let rc_kohm = 1e-3/(@n.xamp.xrca.nsg13_lv_nmos[gds] + @n.xamp.xrcb.nsg13_lv_nmos[gds])
let gm1_us = 1e6*@n.xamp.xm2.nsg13_lv_pmos[gm]
let gm6_us = 1e6*(@n.xamp.xm6a.nsg13_lv_nmos[gm] + @n.xamp.xm6b.nsg13_lv_nmos[gm] + @n.xamp.xm6c.nsg13_lv_nmos[gm] + @n.xamp.xm6d.nsg13_lv_nmos[gm] + @n.xamp.xm6e.nsg13_lv_nmos[gm])
let rc_gm6 = rc_kohm*gm6_us*1e-3
let zero_ratio = 1/(gm1_us*1e-6*(rc_kohm*1e3 - 1/(gm6_us*1e-6)))
let supply_ua = -1e6*i(v.xsrc.vsupply)
echo "tail_margin_mv = $&tail_margin_mv"
echo "load_margin_mv = $&load_margin_mv"
echo "replica_source_margin_mv = $&replica_source_margin_mv"
echo "replica_headroom_mv = $&replica_headroom_mv"
echo "pair_margin_mv = $&pair_margin_mv"
echo "pair_cascode_margin_mv = $&pair_cascode_margin_mv"
echo "mirror_margin_mv = $&mirror_margin_mv"
echo "mirror_cascode_margin_mv = $&mirror_cascode_margin_mv"
echo "diode_cascode_margin_mv = $&diode_cascode_margin_mv"
echo "cascode_bias_margin_mv = $&cascode_bias_margin_mv"
echo "mirror_drain_mv = $&mirror_drain_mv"
echo "second_stage_margin_mv = $&second_stage_margin_mv"
echo "rc_kohm = $&rc_kohm"
echo "gm1_us = $&gm1_us"
echo "gm6_us = $&gm6_us"
echo "rc_gm6 = $&rc_gm6"
echo "zero_ratio = $&zero_ratio"
echo "supply_ua = $&supply_ua"
.endc
.end
