.control
save v.xfixture.xsrc.vsupply#branch v.xfixture.xsrc.vrefsrc#branch v.xfixture.xsrc.vcmsrc#branch
+ v.xfixture.xsrc.vhisrc#branch v.xfixture.xsrc.vlosrc#branch
+ xfixture.xsrc.supply xfixture.xsrc.refsrc xfixture.xsrc.cmsrc xfixture.xsrc.hisrc xfixture.xsrc.losrc
tran 0.5n 200n
let delivered = -(v(xfixture.xsrc.supply)*i(v.xfixture.xsrc.vsupply)
+ + v(xfixture.xsrc.refsrc)*i(v.xfixture.xsrc.vrefsrc)
+ + v(xfixture.xsrc.cmsrc)*i(v.xfixture.xsrc.vcmsrc)
+ + v(xfixture.xsrc.hisrc)*i(v.xfixture.xsrc.vhisrc)
+ + v(xfixture.xsrc.losrc)*i(v.xfixture.xsrc.vlosrc))
let power = 0
meas tran power avg delivered from=100n to=200n
let supply_current = 0
meas tran supply_current avg i(v.xfixture.xsrc.vsupply) from=100n to=200n
if power gt 0
  let compute_power_mw = power*1000
  let supply_ua = -supply_current*1e6
  echo "compute_power_mw = $&compute_power_mw"
  echo "supply_current_ua = $&supply_ua"
end
.endc
