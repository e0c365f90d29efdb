.subckt bench_sources vdd vref vcm vrst_hi vrst_lo ibias ibias_pin=1p
* supply and references through their source impedances, decoupled as on a probe card
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple_vdd vdd 0 100p

vrefsrc refsrc 0 {vref}
rref refsrc vref 20
cdecouple_vref vref 0 10p

vcmsrc cmsrc 0 {vcm}
rcm cmsrc vcm 50
cdecouple_vcm vcm 0 10p

vhisrc hisrc 0 0.808
rhi hisrc vrst_hi 10
cdecouple_hi vrst_hi 0 2p
vlosrc losrc 0 0.792
rlo losrc vrst_lo 10
cdecouple_lo vrst_lo 0 2p

* bias current sink with its output resistance and pin capacitance
ibiassrc ibias 0 10u
rbias ibias 0 10meg
cbias ibias 0 {ibias_pin}
.ends bench_sources
