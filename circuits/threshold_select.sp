.subckt threshold_select thr_sel vth_lo vth_hi vth vdd vss
xthr_inv thr_sel thr_sel_b vdd vss inv
xthr_buf thr_sel_b thr_sel_buf vdd vss inv
* long nmos and 0.2 um pmos for a low threshold across 0.30 to 0.82 v at 1.08 v
xswitch_lo vth_lo vth thr_sel_b thr_sel_buf vdd vss switch wn=1u lnmos=0.5u wp=2u lp=0.2u
xswitch_hi vth_hi vth thr_sel_buf thr_sel_b vdd vss switch wn=1u lnmos=0.5u wp=2u lp=0.2u
.ends threshold_select
