phase generator bench
.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
* own supply for the block so its current reads alone
vdut vdd_dut 0 {vdd}

* clock through a driver inverter, 200 ps edges, 45 ns high
vclk clk_in 0 pulse({vdd} 0 20n 200p 200p 44.8n 100n)
xdrv clk_in clk vdd 0 inv

* test low for two periods, then high, changed while clk is low
vtest test_in 0 pwl(0 0 170n 0 170.2n {vdd})
rtest test_in test 1k

xdut clk test rst rst_b pre pre_b cmp cmp_b row strobe vdd_dut 0 phase_generator

* switch gates and row drivers
crst rst 0 10f
crstb rst_b 0 10f
cpre pre 0 15f
cpreb pre_b 0 15f
ccmp cmp 0 25f
ccmpb cmp_b 0 25f
crow row 0 60f
cstrobe strobe 0 15f

* threshold probes, sized like the column switches
vgn gn 0 0.45
vdn dn 0 0.1
xvthn dn gn 0 0 sg13_lv_nmos w=1u l=0.13u
vgp gp 0 {vdd-0.45}
vdp dp 0 {vdd-0.1}
xvthp dp gp vdd vdd sg13_lv_pmos w=2u l=0.13u

.control
save clk test rst rst_b pre pre_b cmp cmp_b row strobe vdd i(vdut)
tran 0.1n 680n

* switch thresholds from the probes, read at the end of the run
* a switch is off once its nmos gate is below lon and its pmos gate above lop, and on
* from the first of those two crossings
let vs = v(vdd)[0]
let vthn = abs(@n.xvthn.nsg13_lv_nmos[vth])
let vthp = abs(@n.xvthp.nsg13_lv_pmos[vth])
let lon = vthn
let lop = vs - vthp
let l90 = 0.9*vs
let l10 = 0.1*vs
let lhalf = 0.5*vs

* expected sequence: resets at rises 1 2 3 5 7, skips at 4 and 6
let skipped = vector(7)*0
let skipped[3] = 1
let skipped[5] = 1

let errors = 0
let failures = 0
let gap_cmp_rst = 1
let gap_cmp_pre = 1
let gap_rst_pre = 1
let gap_pre_cmp = 1
let gap_cmp_row_fall = 1
let gap_cmp_row_rise = 1
let open_loop = 0
let strobe_delay = 0
let strobe_late = 0

let k = 0
while k lt 7
  let trise = 20n + k*100n
  let tfall = trise + 45n
  let tend = trise + 99n
  let tmid = trise + 60n
  meas tran rst_hi max v(rst) from=$&trise to=$&tend
  meas tran pre_hi max v(pre) from=$&trise to=$&tend
  meas tran cmp_lo min v(cmp) from=$&trise to=$&tend
  meas tran row_lo min v(row) from=$&trise to=$&tend
  meas tran strobe_hi max v(strobe) from=$&trise to=$&tend
  meas tran strobe_end find v(strobe) at=$&tmid

  if skipped[k] = 1
    * rst and pre stay open, cmp and row stay on, one strobe that ends with clk
    if rst_hi gt lon
      let errors = errors + 1
    end
    if pre_hi gt lon
      let errors = errors + 1
    end
    if cmp_lo lt l90
      let errors = errors + 1
    end
    if row_lo lt lhalf
      let errors = errors + 1
    end
    if strobe_hi lt l90
      let errors = errors + 1
    end
    if strobe_end gt l10
      let errors = errors + 1
    end
    let t_st = -1
    let t_st_off = -1
    meas tran t_st when v(strobe)=$&lhalf rise=1 td=$&trise
    meas tran t_st_off when v(strobe)=$&lhalf fall=1 td=$&trise
    if t_st lt 0
      let failures = failures + 1
    else
      let strobe_delay = (t_st - trise)*(t_st - trise gt strobe_delay) + strobe_delay*(t_st - trise le strobe_delay)
      let strobe_late = (t_st_off - tfall)*(t_st_off - tfall gt strobe_late) + strobe_late*(t_st_off - tfall le strobe_late)
    end
  else
    if rst_hi lt l90
      let errors = errors + 1
    end
    if pre_hi lt l90
      let errors = errors + 1
    end
    if strobe_hi gt lon
      let errors = errors + 1
    end

    * at clk rise
    let a = -1
    let b = -1
    meas tran a when v(cmp)=$&lon fall=1 td=$&trise
    meas tran b when v(cmp_b)=$&lop rise=1 td=$&trise
    let t_cmp_off = a*(a gt b) + b*(a le b)
    let a = -1
    let b = -1
    meas tran a when v(rst)=$&lon rise=1 td=$&trise
    meas tran b when v(rst_b)=$&lop fall=1 td=$&trise
    let t_rst_on = a*(a lt b) + b*(a ge b)
    let a = -1
    let b = -1
    meas tran a when v(pre)=$&lon rise=1 td=$&trise
    meas tran b when v(pre_b)=$&lop fall=1 td=$&trise
    let t_pre_on = a*(a lt b) + b*(a ge b)
    let a = -1
    meas tran a when v(row)=$&lhalf fall=1 td=$&trise
    let t_row_fall = a

    * at clk fall
    let a = -1
    let b = -1
    meas tran a when v(rst)=$&lon fall=1 td=$&tfall
    meas tran b when v(rst_b)=$&lop rise=1 td=$&tfall
    let t_rst_off = a*(a gt b) + b*(a le b)
    let a = -1
    let b = -1
    meas tran a when v(pre)=$&l90 fall=1 td=$&tfall
    meas tran b when v(pre_b)=$&l10 rise=1 td=$&tfall
    * pre counts as opening when either gate leaves its rail by 10 %
    let t_pre_leave = a*(a lt b) + b*(a ge b)
    let a = -1
    let b = -1
    meas tran a when v(pre)=$&lon fall=1 td=$&tfall
    meas tran b when v(pre_b)=$&lop rise=1 td=$&tfall
    let t_pre_off = a*(a gt b) + b*(a le b)
    let a = -1
    let b = -1
    meas tran a when v(cmp)=$&lon rise=1 td=$&tfall
    meas tran b when v(cmp_b)=$&lop fall=1 td=$&tfall
    let t_cmp_on = a*(a lt b) + b*(a ge b)
    let a = -1
    let b = -1
    meas tran a when v(cmp)=$&l90 rise=1 td=$&tfall
    meas tran b when v(cmp_b)=$&l10 fall=1 td=$&tfall
    * cmp counts as closed once both gates are within 10 % of their rails
    let t_cmp_closed = a*(a gt b) + b*(a le b)
    let a = -1
    meas tran a when v(row)=$&lhalf rise=1 td=$&tfall
    let t_row_rise = a

    let times = vector(11)
    let times[0] = t_cmp_off
    let times[1] = t_rst_on
    let times[2] = t_pre_on
    let times[3] = t_row_fall
    let times[4] = t_rst_off
    let times[5] = t_pre_leave
    let times[6] = t_pre_off
    let times[7] = t_cmp_on
    let times[8] = t_cmp_closed
    let times[9] = t_row_rise
    let times[10] = trise
    if vecmin(times) lt 0
      let failures = failures + 1
    else
      let g = t_rst_on - t_cmp_off
      if g lt gap_cmp_rst
        let gap_cmp_rst = g
      end
      let g = t_pre_on - t_cmp_off
      if g lt gap_cmp_pre
        let gap_cmp_pre = g
      end
      let g = t_pre_leave - t_rst_off
      if g lt gap_rst_pre
        let gap_rst_pre = g
      end
      let g = t_cmp_on - t_pre_off
      if g lt gap_pre_cmp
        let gap_pre_cmp = g
      end
      let g = t_row_fall - t_cmp_off
      if g lt gap_cmp_row_fall
        let gap_cmp_row_fall = g
      end
      let g = t_row_rise - t_cmp_closed
      if g lt gap_cmp_row_rise
        let gap_cmp_row_rise = g
      end
      let g = t_rst_on - t_cmp_off
      if g gt open_loop
        let open_loop = g
      end
      let g = t_cmp_on - t_rst_off
      if g gt open_loop
        let open_loop = g
      end
    end
  end
  let k = k + 1
end

meas tran isup avg i(vdut) from=20n to=620n
let gaps = vector(6)
let gaps[0] = gap_cmp_rst
let gaps[1] = gap_cmp_pre
let gaps[2] = gap_rst_pre
let gaps[3] = gap_pre_cmp
let gaps[4] = gap_cmp_row_fall
let gaps[5] = gap_cmp_row_rise
let gap_min = vecmin(gaps)

echo "threshold_n_v = $&vthn"
echo "threshold_p_v = $&vthp"
let gap_cmp_to_rst_ns = gap_cmp_rst*1e9
echo "gap_cmp_to_rst_ns = $&gap_cmp_to_rst_ns"
let gap_cmp_to_pre_ns = gap_cmp_pre*1e9
echo "gap_cmp_to_pre_ns = $&gap_cmp_to_pre_ns"
let gap_rst_to_pre_ns = gap_rst_pre*1e9
echo "gap_rst_to_pre_ns = $&gap_rst_to_pre_ns"
let gap_pre_to_cmp_ns = gap_pre_cmp*1e9
echo "gap_pre_to_cmp_ns = $&gap_pre_to_cmp_ns"
let gap_cmp_to_row_fall_ns = gap_cmp_row_fall*1e9
echo "gap_cmp_to_row_fall_ns = $&gap_cmp_to_row_fall_ns"
let gap_cmp_to_row_rise_ns = gap_cmp_row_rise*1e9
echo "gap_cmp_to_row_rise_ns = $&gap_cmp_to_row_rise_ns"
let gap_cmp_to_row_ns = gap_cmp_to_row_fall_ns*(gap_cmp_to_row_fall_ns lt gap_cmp_to_row_rise_ns) + gap_cmp_to_row_rise_ns*(gap_cmp_to_row_fall_ns ge gap_cmp_to_row_rise_ns)
echo "gap_cmp_to_row_ns = $&gap_cmp_to_row_ns"
let gap_min_ns = gap_min*1e9
echo "gap_min_ns = $&gap_min_ns"
let open_loop_max_ns = open_loop*1e9
echo "open_loop_max_ns = $&open_loop_max_ns"
let strobe_delay_ns = strobe_delay*1e9
echo "strobe_delay_ns = $&strobe_delay_ns"
let strobe_fall_after_clk_ns = strobe_late*1e9
echo "strobe_fall_after_clk_ns = $&strobe_fall_after_clk_ns"
echo "sequence_errors = $&errors"
echo "measure_failures = $&failures"
let supply_current_ua = -isup*1e6
echo "supply_current_ua = $&supply_current_ua"
.endc
.end
