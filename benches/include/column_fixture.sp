.subckt column_fixture clk_source
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ din we trim0 trim1 trim2 trim3 trim4 test pattern0 pattern1 wl_all thr_sel vth_lo_source vth_hi_source
+ out decision vdd ibias_pin=1p
xsrc vdd vref vcm vrst_hi vrst_lo ibias bench_sources ibias_pin={ibias_pin}

* clock and thresholds through the tester's source impedance
rclk clk_source clk 50
rvthlo vth_lo_source vth_lo 200
cvthlo vth_lo 0 2p
rvthhi vth_hi_source vth_hi 200
cvthhi vth_hi 0 2p

* logic inputs through the driving gate's output resistance
rx0 x0 x0_pin 100
rx1 x1 x1_pin 100
rx2 x2 x2_pin 100
rx3 x3 x3_pin 100
rx4 x4 x4_pin 100
rx5 x5 x5_pin 100
rx6 x6 x6_pin 100
rx7 x7 x7_pin 100
rx8 x8 x8_pin 100
rx9 x9 x9_pin 100
rx10 x10 x10_pin 100
rx11 x11 x11_pin 100
rx12 x12 x12_pin 100
rx13 x13 x13_pin 100
rx14 x14 x14_pin 100
rx15 x15 x15_pin 100
rwl0 wl0 wl0_pin 100
rwl1 wl1 wl1_pin 100
rwl2 wl2 wl2_pin 100
rwl3 wl3 wl3_pin 100
rwl4 wl4 wl4_pin 100
rwl5 wl5 wl5_pin 100
rwl6 wl6 wl6_pin 100
rwl7 wl7 wl7_pin 100
rwl8 wl8 wl8_pin 100
rwl9 wl9 wl9_pin 100
rwl10 wl10 wl10_pin 100
rwl11 wl11 wl11_pin 100
rwl12 wl12 wl12_pin 100
rwl13 wl13 wl13_pin 100
rwl14 wl14 wl14_pin 100
rwl15 wl15 wl15_pin 100
rdin din din_pin 100
rwe we we_pin 100
rtrim0 trim0 trim0_pin 100
rtrim1 trim1 trim1_pin 100
rtrim2 trim2 trim2_pin 100
rtrim3 trim3 trim3_pin 100
rtrim4 trim4 trim4_pin 100
rtest test test_pin 100
rpattern0 pattern0 pattern0_pin 100
rpattern1 pattern1 pattern1_pin 100
rwl_all wl_all wl_all_pin 100
rthr_sel thr_sel thr_sel_pin 100

xcolumn vdd 0 vref vcm vrst_hi vrst_lo ibias clk
+ x0_pin x1_pin x2_pin x3_pin x4_pin x5_pin x6_pin x7_pin x8_pin x9_pin x10_pin x11_pin x12_pin x13_pin x14_pin x15_pin
+ wl0_pin wl1_pin wl2_pin wl3_pin wl4_pin wl5_pin wl6_pin wl7_pin wl8_pin wl9_pin wl10_pin wl11_pin wl12_pin wl13_pin wl14_pin wl15_pin
+ din_pin we_pin trim0_pin trim1_pin trim2_pin trim3_pin trim4_pin test_pin pattern0_pin pattern1_pin wl_all_pin thr_sel_pin vth_lo vth_hi
+ out decision column

* sampling load and the next stage's decision input
xload out 0 cap_cmim w=11.5u l=11.5u
cdecision decision 0 10f
.ends column_fixture
