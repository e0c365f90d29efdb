.subckt phase_generator clk test rst rst_b pre pre_b cmp cmp_b row strobe vdd vss

* clock and test buffers
xclk1 clk clk_b vdd vss inv
* wide, three gates on ck
xclk2 clk_b ck vdd vss inv wn=1u wp=2u
xtest1 test test_b vdd vss inv
xtest2 test_b test_buf vdd vss inv

* skip toggle
* The toggle changes only at clk fall. With test low its next state is low, so the
* first clk rise after test goes high resets and the second strobes.
xtnext toggle test_b next vdd vss nor2
xtnextb next next_b vdd vss inv
xmset next ck master_set_b vdd vss nand2
xmclr next_b ck master_clear_b vdd vss nand2
xmq master_set_b master_b master vdd vss nand2
xmqb master_clear_b master master_b vdd vss nand2
xsset master clk_b slave_set_b vdd vss nand2
xsclr master_b clk_b slave_clear_b vdd vss nand2
xsq slave_set_b toggle_b toggle vdd vss nand2
xsqb slave_clear_b toggle toggle_b vdd vss nand2

* skip and phase request
* ck falls before skip does
xtdly1 toggle toggle_dly_b vdd vss inv
xtdly2 toggle_dly_b toggle_dly vdd vss inv
xskipb toggle_dly test_buf skip_b vdd vss nand2
xskip skip_b skip vdd vss inv
xphb ck skip_b phase_b vdd vss nand2
xph phase_b phase vdd vss inv

* strobe on skipped periods
xstrb ck skip strobe_b vdd vss nand2
* latch strobe line
xstr strobe_b strobe vdd vss inv wn=1u wp=2u

* non-overlap loop
xcreq phase pre_late cmp_req vdd vss nor2
xrreq phase_b cmp_late rst_req vdd vss nor2
xpreq rst_req rst_late pre_req_b vdd vss nor2

* gap delays
* 0.85 ns at fast_hot, 1.2 ns at slow_cold
xcdly1 cmp cmp_late_b vdd vss inv wn=0.3u wp=0.6u l=1u
xcdly2 cmp_late_b cmp_late vdd vss inv wn=0.3u wp=0.6u l=1u
xrdly1 rst rst_late_b vdd vss inv wn=0.3u wp=0.6u l=1u
xrdly2 rst_late_b rst_late vdd vss inv wn=0.3u wp=0.6u l=1u
xpdly1 pre pre_late_b vdd vss inv wn=0.3u wp=0.6u l=1u
xpdly2 pre_late_b pre_late vdd vss inv wn=0.3u wp=0.6u l=1u

* switch drivers
* Each complement passes an always-on transmission gate instead of an inverter, so both
* gates of a switch move together and the dummies cancel the channel charge.
xrst1 rst_req rst_req_n vdd vss inv
xrst2 rst_req_n rst vdd vss inv wn=0.5u wp=1u
xrsttn rst_req vdd rst_req_t vss sg13_lv_nmos w=0.5u l=0.13u
xrsttp rst_req vss rst_req_t vdd sg13_lv_pmos w=1u l=0.13u
xrstb rst_req_t rst_b vdd vss inv wn=0.5u wp=1u

xpre1 pre_req_b pre_req vdd vss inv
xpreb pre_req pre_b vdd vss inv wn=0.7u wp=1.4u
xpretn pre_req_b vdd pre_req_t vss sg13_lv_nmos w=0.5u l=0.13u
xpretp pre_req_b vss pre_req_t vdd sg13_lv_pmos w=1u l=0.13u
xpre pre_req_t pre vdd vss inv wn=0.7u wp=1.4u

* largest switch gates
xcmp1 cmp_req cmp_req_n vdd vss inv wn=0.5u wp=1u
xcmp cmp_req_n cmp vdd vss inv wn=1u wp=2u
xcmptn cmp_req vdd cmp_req_t vss sg13_lv_nmos w=1u l=0.13u
xcmptp cmp_req vss cmp_req_t vdd sg13_lv_pmos w=2u l=0.13u
xcmpb cmp_req_t cmp_b vdd vss inv wn=1u wp=2u

* row enable, sixteen drivers
xrow1 cmp_late row_n vdd vss inv wn=0.7u wp=1.4u
xrow row_n row vdd vss inv wn=2u wp=4u

.ends phase_generator
