control logic: test_control truth table and threshold select, write and row driver logic

vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}

* binary count of 6 ns vectors, through 1k with 200 ps edges
vdin din_source 0 pulse(0 {vdd} 6n 0.2n 0.2n 5.8n 12n)
rin_din din_source din 1k
vwe we_source 0 pulse(0 {vdd} 12n 0.2n 0.2n 11.8n 24n)
rin_we we_source we 1k
vwl_all wl_all_source 0 pulse(0 {vdd} 24n 0.2n 0.2n 23.8n 48n)
rin_wl_all wl_all_source wl_all 1k
vpattern0 pattern0_source 0 pulse(0 {vdd} 48n 0.2n 0.2n 47.8n 96n)
rin_pattern0 pattern0_source pattern0 1k
vpattern1 pattern1_source 0 pulse(0 {vdd} 96n 0.2n 0.2n 95.8n 192n)
rin_pattern1 pattern1_source pattern1 1k
* thr_sel follows din, so vth switches every vector
rin_thr_sel din_source thr_sel 1k

* walking word line
vwl0 wl0_source 0 pulse(0 {vdd} 0n 0.2n 0.2n 5.8n 96n)
rin_wl0 wl0_source wl0 1k
vwl1 wl1_source 0 pulse(0 {vdd} 6n 0.2n 0.2n 5.8n 96n)
rin_wl1 wl1_source wl1 1k
vwl2 wl2_source 0 pulse(0 {vdd} 12n 0.2n 0.2n 5.8n 96n)
rin_wl2 wl2_source wl2 1k
vwl3 wl3_source 0 pulse(0 {vdd} 18n 0.2n 0.2n 5.8n 96n)
rin_wl3 wl3_source wl3 1k
vwl4 wl4_source 0 pulse(0 {vdd} 24n 0.2n 0.2n 5.8n 96n)
rin_wl4 wl4_source wl4 1k
vwl5 wl5_source 0 pulse(0 {vdd} 30n 0.2n 0.2n 5.8n 96n)
rin_wl5 wl5_source wl5 1k
vwl6 wl6_source 0 pulse(0 {vdd} 36n 0.2n 0.2n 5.8n 96n)
rin_wl6 wl6_source wl6 1k
vwl7 wl7_source 0 pulse(0 {vdd} 42n 0.2n 0.2n 5.8n 96n)
rin_wl7 wl7_source wl7 1k
vwl8 wl8_source 0 pulse(0 {vdd} 48n 0.2n 0.2n 5.8n 96n)
rin_wl8 wl8_source wl8 1k
vwl9 wl9_source 0 pulse(0 {vdd} 54n 0.2n 0.2n 5.8n 96n)
rin_wl9 wl9_source wl9 1k
vwl10 wl10_source 0 pulse(0 {vdd} 60n 0.2n 0.2n 5.8n 96n)
rin_wl10 wl10_source wl10 1k
vwl11 wl11_source 0 pulse(0 {vdd} 66n 0.2n 0.2n 5.8n 96n)
rin_wl11 wl11_source wl11 1k
vwl12 wl12_source 0 pulse(0 {vdd} 72n 0.2n 0.2n 5.8n 96n)
rin_wl12 wl12_source wl12 1k
vwl13 wl13_source 0 pulse(0 {vdd} 78n 0.2n 0.2n 5.8n 96n)
rin_wl13 wl13_source wl13 1k
vwl14 wl14_source 0 pulse(0 {vdd} 84n 0.2n 0.2n 5.8n 96n)
rin_wl14 wl14_source wl14 1k
vwl15 wl15_source 0 pulse(0 {vdd} 90n 0.2n 0.2n 5.8n 96n)
rin_wl15 wl15_source wl15 1k

* thresholds at the ends of their range, then close together at mid-rail
vvth_lo vth_lo_source 0 pwl(0 0.30 96n 0.30 96.2n 0.56)
vvth_hi vth_hi_source 0 pwl(0 0.82 96n 0.82 96.2n 0.60)
rvth_lo vth_lo_source vth_lo 1k
rvth_hi vth_hi_source vth_hi 1k
cvth vth 0 10f

* control
xcontrol wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl_all din we pattern0 pattern1 thr_sel vth_lo vth_hi
+ wl_out0 wl_out1 wl_out2 wl_out3 wl_out4 wl_out5 wl_out6 wl_out7 wl_out8 wl_out9 wl_out10 wl_out11 wl_out12 wl_out13 wl_out14 wl_out15
+ din_out we_out pat_lo pat_hi vth vdd 0 test_control
* two access gates and wire on each word line
cwl0 wl_out0 0 12f
cwl1 wl_out1 0 12f
cwl2 wl_out2 0 12f
cwl3 wl_out3 0 12f
cwl4 wl_out4 0 12f
cwl5 wl_out5 0 12f
cwl6 wl_out6 0 12f
cwl7 wl_out7 0 12f
cwl8 wl_out8 0 12f
cwl9 wl_out9 0 12f
cwl10 wl_out10 0 12f
cwl11 wl_out11 0 12f
cwl12 wl_out12 0 12f
cwl13 wl_out13 0 12f
cwl14 wl_out14 0 12f
cwl15 wl_out15 0 12f
cpat_hi pat_hi 0 5f

* write driver, released lines rest at mid-supply
xwrite din_out we_out bl blb vdd 0 write_driver
cbl bl 0 30f
cblb blb 0 30f
rbl bl mid 20k
rblb blb mid 20k

* row driver, x and row and test from the count, pattern from pat_lo
* The row's word line stays low, and its unit sits on a held summing node.
vvref vref_source 0 {vref}
rvref vref_source vref 20
vsum sum 0 0.3
xrow sum din wl_all pat_lo we 0 bl blb vref vdd 0 column_row

.option method=gear reltol=1e-4

.control
save v(vdd) v(vref) v(vth) v(din_out) v(we_out) v(pat_lo) v(pat_hi) v(bl) v(blb) v(xrow.rx) v(din_source) v(we_source) v(wl_all_source) v(pattern0_source) v(pattern1_source) v(vth_lo_source) v(vth_hi_source) v(wl0_source) v(wl1_source) v(wl2_source) v(wl3_source) v(wl4_source) v(wl5_source) v(wl6_source) v(wl7_source) v(wl8_source) v(wl9_source) v(wl10_source) v(wl11_source) v(wl12_source) v(wl13_source) v(wl14_source) v(wl15_source) v(wl_out0) v(wl_out1) v(wl_out2) v(wl_out3) v(wl_out4) v(wl_out5) v(wl_out6) v(wl_out7) v(wl_out8) v(wl_out9) v(wl_out10) v(wl_out11) v(wl_out12) v(wl_out13) v(wl_out14) v(wl_out15)
tran 20p 194n
linearize v(vdd) v(vref) v(vth) v(din_out) v(we_out) v(pat_lo) v(pat_hi) v(bl) v(blb) v(xrow.rx) v(din_source) v(we_source) v(wl_all_source) v(pattern0_source) v(pattern1_source) v(vth_lo_source) v(vth_hi_source) v(wl0_source) v(wl1_source) v(wl2_source) v(wl3_source) v(wl4_source) v(wl5_source) v(wl6_source) v(wl7_source) v(wl8_source) v(wl9_source) v(wl10_source) v(wl11_source) v(wl12_source) v(wl13_source) v(wl14_source) v(wl15_source) v(wl_out0) v(wl_out1) v(wl_out2) v(wl_out3) v(wl_out4) v(wl_out5) v(wl_out6) v(wl_out7) v(wl_out8) v(wl_out9) v(wl_out10) v(wl_out11) v(wl_out12) v(wl_out13) v(wl_out14) v(wl_out15)
let vsup = v(vdd)[0]
let vr = v(vref)[0]
let half = vsup/2
let tol = 0.1*vsup
let wrong = 0
let write_wrong = 0
let row_wrong = 0
let vth_error = 0
let k = 0
while k lt 32
  let idx = floor(((k + 1)*6n - 0.4n)/20p + 0.5)
  let bit_din = v(din_source)[idx] gt half
  let bit_we = v(we_source)[idx] gt half
  let bit_wl_all = v(wl_all_source)[idx] gt half
  let bit_pattern0 = v(pattern0_source)[idx] gt half
  let bit_pattern1 = v(pattern1_source)[idx] gt half

  * test_control
  let wrong = wrong + (abs(v(wl_out0)[idx] - vsup*((v(wl0_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out1)[idx] - vsup*((v(wl1_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out2)[idx] - vsup*((v(wl2_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out3)[idx] - vsup*((v(wl3_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out4)[idx] - vsup*((v(wl4_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out5)[idx] - vsup*((v(wl5_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out6)[idx] - vsup*((v(wl6_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out7)[idx] - vsup*((v(wl7_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out8)[idx] - vsup*((v(wl8_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out9)[idx] - vsup*((v(wl9_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out10)[idx] - vsup*((v(wl10_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out11)[idx] - vsup*((v(wl11_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out12)[idx] - vsup*((v(wl12_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out13)[idx] - vsup*((v(wl13_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out14)[idx] - vsup*((v(wl14_source)[idx] gt half) or bit_wl_all)) gt tol)
  let wrong = wrong + (abs(v(wl_out15)[idx] - vsup*((v(wl15_source)[idx] gt half) or bit_wl_all)) gt tol)
  let expect_din_out = bit_din or bit_wl_all
  let expect_we_out = bit_we or bit_wl_all
  let expect_pat_lo = bit_pattern0 ne bit_pattern1
  let expect_pat_hi = bit_pattern1 and not bit_pattern0
  let wrong = wrong + (abs(v(din_out)[idx] - vsup*expect_din_out) gt tol)
  let wrong = wrong + (abs(v(we_out)[idx] - vsup*expect_we_out) gt tol)
  let wrong = wrong + (abs(v(pat_lo)[idx] - vsup*expect_pat_lo) gt tol)
  let wrong = wrong + (abs(v(pat_hi)[idx] - vsup*expect_pat_hi) gt tol)
  let vth_expected = bit_din*v(vth_hi_source)[idx] + (1 - bit_din)*v(vth_lo_source)[idx]
  let error = abs(v(vth)[idx] - vth_expected)
  if error gt vth_error
    let vth_error = error
  end

  * write driver
  let bl_expected = expect_we_out*vsup*expect_din_out + (1 - expect_we_out)*half
  let blb_expected = expect_we_out*vsup*(1 - expect_din_out) + (1 - expect_we_out)*half
  let write_wrong = write_wrong + (abs(v(bl)[idx] - bl_expected) gt tol)
  let write_wrong = write_wrong + (abs(v(blb)[idx] - blb_expected) gt tol)

  * row driver
  let rx_expected = vr*(bit_we and ((bit_wl_all and expect_pat_lo) or (not bit_wl_all and bit_din)))
  let row_wrong = row_wrong + (abs(v(xrow.rx)[idx] - rx_expected) gt 0.1*vr)
  let k = k + 1
end
let vth_select_error_mv = vth_error*1e3
echo "vectors = $&k"
echo "wrong_outputs = $&wrong"
echo "write_driver_wrong_outputs = $&write_wrong"
echo "row_driver_wrong_outputs = $&row_wrong"
echo "vth_select_error_mv = $&vth_select_error_mv"
.endc

.end
