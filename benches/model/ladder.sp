trim ladder alone at codes 16 and 0
.include benches/include/bench_sources.sp

xsources vdd vref vcm vrst_hi vrst_lo ibias bench_sources
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 {vdd}
xladder vrst_hi vrst_lo trim0 trim1 trim2 trim3 trim4 tap vdd 0 trim_ladder

.control
op
let tap_mid = v(tap)
echo "tap_mid = $&tap_mid"
alter vtrim4 dc = 0
op
let tap_low = v(tap)
echo "tap_low = $&tap_low"
.endc
.end
