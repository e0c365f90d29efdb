power measure on resistive loads of known power
.subckt resistive_sources
vsupply supply 0 1.2
rsupply supply 0 12k
vrefsrc refsrc 0 0.6
rref refsrc 0 60k
vcmsrc cmsrc 0 0.3
rcm cmsrc 0 1meg
vhisrc hisrc 0 0.808
vlosrc losrc 0 0.792
rladder hisrc losrc 1.6k
.ends resistive_sources
.subckt resistive_fixture
xsrc resistive_sources
.ends resistive_fixture
xfixture resistive_fixture
.include benches/include/power_measure.sp
.end
