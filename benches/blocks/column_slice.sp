column slice: write through test_control, row drive, plate settling

vsupply vdd 0 {vdd}

* inputs through 1k with 200 ps edges
vwl_all wl_all_source 0 pwl(0 0 5n 0 5.2n {vdd} 20n {vdd} 20.2n 0)
vwe we_source 0 pwl(0 0 130n 0 130.2n {vdd} 147n {vdd} 147.2n 0 250n 0 250.2n {vdd} 267n {vdd} 267.2n 0)
vdin din_source 0 pwl(0 0 248n 0 248.2n {vdd} 269n {vdd} 269.2n 0)
vwl0 wl0_source 0 pwl(0 0 132n 0 132.2n {vdd} 145n {vdd} 145.2n 0 252n 0 252.2n {vdd} 265n {vdd} 265.2n 0)
vrow row_source 0 pwl(0 0 30n 0 30.2n {vdd} 90n {vdd} 90.2n 0 150n 0 150.2n {vdd} 210n {vdd} 210.2n 0)
vx x_source 0 {vdd}
vlow low_source 0 0
rin_wl_all wl_all_source wl_all 1k
rin_we we_source we 1k
rin_din din_source din 1k
rin_wl0 wl0_source wl0 1k
rin_row row_source row 1k
rin_x x_source x 1k
rin_low low_source low 1k

* references
vvref vref_source 0 {vref}
rvref vref_source vref 20
vvcm vcm_source 0 {vcm}
rvcm vcm_source virtual_ground 1k
vvth_lo vth_lo 0 0.3
vvth_hi vth_hi 0 0.82
cvth vth 0 10f

* control
xcontrol wl0 low low low low low low low low low low low low low low low
+ wl_all din we low low low vth_lo vth_hi
+ wl_out0 wl_out1 wl_out2 wl_out3 wl_out4 wl_out5 wl_out6 wl_out7 wl_out8 wl_out9 wl_out10 wl_out11 wl_out12 wl_out13 wl_out14 wl_out15
+ din_out we_out pat_lo pat_hi vth vdd 0 test_control

* bit lines
xwrite din_out we_out bl blb vdd 0 write_driver
cbl bl 0 20f
cblb blb 0 20f

* rows, only row 0 takes its input, each unit on the virtual ground
xrow0 sum0 x low low row wl_out0 bl blb vref vdd 0 column_row
vunit sum0 virtual_ground 0
xrow1 virtual_ground low low low row wl_out1 bl blb vref vdd 0 column_row
xrow2 virtual_ground low low low row wl_out2 bl blb vref vdd 0 column_row
xrow3 virtual_ground low low low row wl_out3 bl blb vref vdd 0 column_row
xrow4 virtual_ground low low low row wl_out4 bl blb vref vdd 0 column_row
xrow5 virtual_ground low low low row wl_out5 bl blb vref vdd 0 column_row
xrow6 virtual_ground low low low row wl_out6 bl blb vref vdd 0 column_row
xrow7 virtual_ground low low low row wl_out7 bl blb vref vdd 0 column_row
xrow8 virtual_ground low low low row wl_out8 bl blb vref vdd 0 column_row
xrow9 virtual_ground low low low row wl_out9 bl blb vref vdd 0 column_row
xrow10 virtual_ground low low low row wl_out10 bl blb vref vdd 0 column_row
xrow11 virtual_ground low low low row wl_out11 bl blb vref vdd 0 column_row
xrow12 virtual_ground low low low row wl_out12 bl blb vref vdd 0 column_row
xrow13 virtual_ground low low low row wl_out13 bl blb vref vdd 0 column_row
xrow14 virtual_ground low low low row wl_out14 bl blb vref vdd 0 column_row
xrow15 virtual_ground low low low row wl_out15 bl blb vref vdd 0 column_row
cwl0 wl_out0 0 10f
cwl1 wl_out1 0 10f
cwl2 wl_out2 0 10f
cwl3 wl_out3 0 10f
cwl4 wl_out4 0 10f
cwl5 wl_out5 0 10f
cwl6 wl_out6 0 10f
cwl7 wl_out7 0 10f
cwl8 wl_out8 0 10f
cwl9 wl_out9 0 10f
cwl10 wl_out10 0 10f
cwl11 wl_out11 0 10f
cwl12 wl_out12 0 10f
cwl13 wl_out13 0 10f
cwl14 wl_out14 0 10f
cwl15 wl_out15 0 10f

* cells start at zero
.ic v(xrow0.q)=0 v(xrow0.qb)={vdd}
.ic v(xrow1.q)=0 v(xrow1.qb)={vdd}
.ic v(xrow2.q)=0 v(xrow2.qb)={vdd}
.ic v(xrow3.q)=0 v(xrow3.qb)={vdd}
.ic v(xrow4.q)=0 v(xrow4.qb)={vdd}
.ic v(xrow5.q)=0 v(xrow5.qb)={vdd}
.ic v(xrow6.q)=0 v(xrow6.qb)={vdd}
.ic v(xrow7.q)=0 v(xrow7.qb)={vdd}
.ic v(xrow8.q)=0 v(xrow8.qb)={vdd}
.ic v(xrow9.q)=0 v(xrow9.qb)={vdd}
.ic v(xrow10.q)=0 v(xrow10.qb)={vdd}
.ic v(xrow11.q)=0 v(xrow11.qb)={vdd}
.ic v(xrow12.q)=0 v(xrow12.qb)={vdd}
.ic v(xrow13.q)=0 v(xrow13.qb)={vdd}
.ic v(xrow14.q)=0 v(xrow14.qb)={vdd}
.ic v(xrow15.q)=0 v(xrow15.qb)={vdd}

.option method=gear reltol=3e-4

.control
save v(vdd) v(row) v(xrow0.rx) v(vref) v(xrow0.plate) v(wl_out0) v(bl) v(blb) i(vunit) v(xrow0.q) v(xrow1.q) v(xrow2.q) v(xrow3.q) v(xrow4.q) v(xrow5.q) v(xrow6.q) v(xrow7.q) v(xrow8.q) v(xrow9.q) v(xrow10.q) v(xrow11.q) v(xrow12.q) v(xrow13.q) v(xrow14.q) v(xrow15.q) v(xrow0.qb)
tran 1n 280n
let half = v(vdd)[0]/2

* all ones through wl_all
let ones = 0
meas tran q_all0 find v(xrow0.q) at=25n > /dev/null
let ones = ones + (q_all0 gt half)
meas tran q_all1 find v(xrow1.q) at=25n > /dev/null
let ones = ones + (q_all1 gt half)
meas tran q_all2 find v(xrow2.q) at=25n > /dev/null
let ones = ones + (q_all2 gt half)
meas tran q_all3 find v(xrow3.q) at=25n > /dev/null
let ones = ones + (q_all3 gt half)
meas tran q_all4 find v(xrow4.q) at=25n > /dev/null
let ones = ones + (q_all4 gt half)
meas tran q_all5 find v(xrow5.q) at=25n > /dev/null
let ones = ones + (q_all5 gt half)
meas tran q_all6 find v(xrow6.q) at=25n > /dev/null
let ones = ones + (q_all6 gt half)
meas tran q_all7 find v(xrow7.q) at=25n > /dev/null
let ones = ones + (q_all7 gt half)
meas tran q_all8 find v(xrow8.q) at=25n > /dev/null
let ones = ones + (q_all8 gt half)
meas tran q_all9 find v(xrow9.q) at=25n > /dev/null
let ones = ones + (q_all9 gt half)
meas tran q_all10 find v(xrow10.q) at=25n > /dev/null
let ones = ones + (q_all10 gt half)
meas tran q_all11 find v(xrow11.q) at=25n > /dev/null
let ones = ones + (q_all11 gt half)
meas tran q_all12 find v(xrow12.q) at=25n > /dev/null
let ones = ones + (q_all12 gt half)
meas tran q_all13 find v(xrow13.q) at=25n > /dev/null
let ones = ones + (q_all13 gt half)
meas tran q_all14 find v(xrow14.q) at=25n > /dev/null
let ones = ones + (q_all14 gt half)
meas tran q_all15 find v(xrow15.q) at=25n > /dev/null
let ones = ones + (q_all15 gt half)
echo "wl_all_ones_written = $&ones"
meas tran t_all when v(xrow0.q)=half rise=1 > /dev/null
meas tran t_wl_all when v(wl_out0)=half rise=1 > /dev/null
let write_all_ns = (t_all - t_wl_all)*1e9
echo "write_all_ns = $&write_all_ns"

* cell 0 state at each check
let errors = 0
meas tran q1 find v(xrow0.q) at=28n > /dev/null
meas tran q2 find v(xrow0.q) at=125n > /dev/null
meas tran q3 find v(xrow0.q) at=149n > /dev/null
meas tran q4 find v(xrow0.q) at=245n > /dev/null
meas tran q5 find v(xrow0.q) at=275n > /dev/null
let errors = errors + (q1 lt half) + (q2 lt half) + (q3 gt half) + (q4 gt half) + (q5 lt half)
meas tran q_hold1 find v(xrow1.q) at=275n > /dev/null
let errors = errors + (q_hold1 lt half)
meas tran q_hold2 find v(xrow2.q) at=275n > /dev/null
let errors = errors + (q_hold2 lt half)
meas tran q_hold3 find v(xrow3.q) at=275n > /dev/null
let errors = errors + (q_hold3 lt half)
meas tran q_hold4 find v(xrow4.q) at=275n > /dev/null
let errors = errors + (q_hold4 lt half)
meas tran q_hold5 find v(xrow5.q) at=275n > /dev/null
let errors = errors + (q_hold5 lt half)
meas tran q_hold6 find v(xrow6.q) at=275n > /dev/null
let errors = errors + (q_hold6 lt half)
meas tran q_hold7 find v(xrow7.q) at=275n > /dev/null
let errors = errors + (q_hold7 lt half)
meas tran q_hold8 find v(xrow8.q) at=275n > /dev/null
let errors = errors + (q_hold8 lt half)
meas tran q_hold9 find v(xrow9.q) at=275n > /dev/null
let errors = errors + (q_hold9 lt half)
meas tran q_hold10 find v(xrow10.q) at=275n > /dev/null
let errors = errors + (q_hold10 lt half)
meas tran q_hold11 find v(xrow11.q) at=275n > /dev/null
let errors = errors + (q_hold11 lt half)
meas tran q_hold12 find v(xrow12.q) at=275n > /dev/null
let errors = errors + (q_hold12 lt half)
meas tran q_hold13 find v(xrow13.q) at=275n > /dev/null
let errors = errors + (q_hold13 lt half)
meas tran q_hold14 find v(xrow14.q) at=275n > /dev/null
let errors = errors + (q_hold14 lt half)
meas tran q_hold15 find v(xrow15.q) at=275n > /dev/null
let errors = errors + (q_hold15 lt half)
echo "cell_state_errors = $&errors"

* write times from word line to cell
meas tran t_wl_zero when v(wl_out0)=half rise=2 > /dev/null
meas tran t_q_zero when v(xrow0.q)=half fall=1 > /dev/null
meas tran t_wl_one when v(wl_out0)=half rise=3 > /dev/null
meas tran t_q_one when v(xrow0.q)=half rise=2 > /dev/null
let write_zero_ns = (t_q_zero - t_wl_zero)*1e9
let write_one_ns = (t_q_one - t_wl_one)*1e9
echo "write_zero_ns = $&write_zero_ns"
echo "write_one_ns = $&write_one_ns"

* row rise and fall with weight one
meas tran t_rise when v(row)=half rise=1 > /dev/null
meas tran t_fall when v(row)=half fall=1 > /dev/null
let rx_error = abs(v(xrow0.rx) - v(vref))
let plate_error = abs(v(xrow0.plate) - v(xrow0.rx))
meas tran t_rx_rise when rx_error=1m cross=last from=30n to=89n > /dev/null
meas tran t_rx_fall when v(xrow0.rx)=1m cross=last from=90n to=129n > /dev/null
meas tran t_plate_rise when plate_error=0.5m cross=last from=30n to=89n > /dev/null
meas tran t_plate_fall when plate_error=0.5m cross=last from=90n to=129n > /dev/null
let rx_rise_settle_ns = (t_rx_rise - t_rise)*1e9
let rx_fall_settle_ns = (t_rx_fall - t_fall)*1e9
let plate_rise_settle_ns = (t_plate_rise - t_rise)*1e9
let plate_fall_settle_ns = (t_plate_fall - t_fall)*1e9
echo "rx_rise_settle_ns = $&rx_rise_settle_ns"
echo "rx_fall_settle_ns = $&rx_fall_settle_ns"
echo "plate_rise_settle_ns = $&plate_rise_settle_ns"
echo "plate_fall_settle_ns = $&plate_fall_settle_ns"
let t_rise10 = t_rise + 10n
let t_fall10 = t_fall + 10n
meas tran rx_rise10 find rx_error at=t_rise10 > /dev/null
meas tran plate_rise10 find plate_error at=t_rise10 > /dev/null
meas tran rx_fall10 find v(xrow0.rx) at=t_fall10 > /dev/null
meas tran plate_fall10 find plate_error at=t_fall10 > /dev/null
let rx_rise_error_10ns_mv = rx_rise10*1e3
let plate_rise_error_10ns_mv = plate_rise10*1e3
let rx_fall_error_10ns_mv = abs(rx_fall10)*1e3
let plate_fall_error_10ns_mv = plate_fall10*1e3
echo "rx_rise_error_10ns_mv = $&rx_rise_error_10ns_mv"
echo "plate_rise_error_10ns_mv = $&plate_rise_error_10ns_mv"
echo "rx_fall_error_10ns_mv = $&rx_fall_error_10ns_mv"
echo "plate_fall_error_10ns_mv = $&plate_fall_error_10ns_mv"

* unit charge, counted row and weight-zero row
meas tran charge_one integ i(vunit) from=29n to=90n > /dev/null
meas tran charge_zero integ i(vunit) from=149n to=210n > /dev/null
let one_row_charge_fc = charge_one*1e15
let zero_row_charge_fc = abs(charge_zero)*1e15
echo "one_row_charge_fc = $&one_row_charge_fc"
echo "zero_row_charge_fc = $&zero_row_charge_fc"

* latch disturbance by the row steps
meas tran qb_peak max v(xrow0.qb) from=29n to=120n > /dev/null
meas tran q_peak max v(xrow0.q) from=149n to=240n > /dev/null
let qb_bump_weight_one_mv = qb_peak*1e3
let q_bump_weight_zero_mv = q_peak*1e3
echo "qb_bump_weight_one_mv = $&qb_bump_weight_one_mv"
echo "q_bump_weight_zero_mv = $&q_bump_weight_zero_mv"
.endc

.end
