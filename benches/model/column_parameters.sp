.option method=gear reltol=3e-4
.include benches/include/bench_sources.sp
.include benches/include/column_fixture.sp

* weights written to one, then counts 0, 1, 16, 15 and 16 as the sweep meets them
vwl_all wl_all 0 pwl(0 0 2n 0 2.2n {vdd} 10n {vdd} 10.2n 0)
vx0 x0 0 pwl(0 0 110n 0 110.2n {vdd})
vx1 x1 0 pwl(0 0 210n 0 210.2n {vdd})
vx2 x2 0 pwl(0 0 210n 0 210.2n {vdd})
vx3 x3 0 pwl(0 0 210n 0 210.2n {vdd})
vx4 x4 0 pwl(0 0 210n 0 210.2n {vdd})
vx5 x5 0 pwl(0 0 210n 0 210.2n {vdd})
vx6 x6 0 pwl(0 0 210n 0 210.2n {vdd})
vx7 x7 0 pwl(0 0 210n 0 210.2n {vdd})
vx8 x8 0 pwl(0 0 210n 0 210.2n {vdd})
vx9 x9 0 pwl(0 0 210n 0 210.2n {vdd})
vx10 x10 0 pwl(0 0 210n 0 210.2n {vdd})
vx11 x11 0 pwl(0 0 210n 0 210.2n {vdd})
vx12 x12 0 pwl(0 0 210n 0 210.2n {vdd})
vx13 x13 0 pwl(0 0 210n 0 210.2n {vdd})
vx14 x14 0 pwl(0 0 210n 0 210.2n {vdd})
vx15 x15 0 pwl(0 0 210n 0 210.2n {vdd} 310n {vdd} 310.2n 0 410n 0 410.2n {vdd})
vlow low 0 0
vtrimhigh trimhigh 0 {vdd}
vthlo vth_lo 0 0.5
vthhi vth_hi 0 0.5
vclk clk 0 pulse({vdd} 0 45n 0.2n 0.2n 54.8n 100n)

xfixture clk x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ low low low low low low low low low low low low low low low low
+ low low low low low low trimhigh low low low wl_all low vth_lo vth_hi out decision vdd column_fixture

.control
save out
tran 0.5n 500n
let out_zero = -1
let out_one = -1
let out_step = -1
let out_fifteen = -1
let out_full = -1
meas tran out_zero find v(out) at=98n
meas tran out_one find v(out) at=198n
meas tran out_step find v(out) at=298n
meas tran out_fifteen find v(out) at=398n
meas tran out_full find v(out) at=498n
if out_zero gt 0 & out_one gt 0 & out_step gt 0 & out_fifteen gt 0 & out_full gt 0
  echo "out_zero = $&out_zero"
  echo "out_one = $&out_one"
  echo "out_step = $&out_step"
  echo "out_fifteen = $&out_fifteen"
  echo "out_full = $&out_full"

  * last time outside 1 % of the step from count 1 to 16, whose compute phase starts at 245 ns
  let level_hundredth = out_step + 0.01*(out_one - out_step)
  let t_hundredth = -1
  meas tran t_hundredth when v(out)=$&level_hundredth cross=last from=245n to=298n
  if t_hundredth gt 0
    let t_hundredth_ns = t_hundredth*1e9
    echo "t_hundredth_ns = $&t_hundredth_ns"
  end
end
.endc
