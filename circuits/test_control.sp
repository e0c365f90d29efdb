.subckt test_control wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl_all din we pattern0 pattern1 thr_sel vth_lo vth_hi
+ wl_out0 wl_out1 wl_out2 wl_out3 wl_out4 wl_out5 wl_out6 wl_out7 wl_out8 wl_out9 wl_out10 wl_out11 wl_out12 wl_out13 wl_out14 wl_out15
+ din_out we_out pat_lo pat_hi vth vdd vss

* word lines, each forced by wl_all
xwl_nor0 wl0 wl_all wl_b0 vdd vss nor2
xwl_buf0 wl_b0 wl_out0 vdd vss inv wn=1u wp=2u
xwl_nor1 wl1 wl_all wl_b1 vdd vss nor2
xwl_buf1 wl_b1 wl_out1 vdd vss inv wn=1u wp=2u
xwl_nor2 wl2 wl_all wl_b2 vdd vss nor2
xwl_buf2 wl_b2 wl_out2 vdd vss inv wn=1u wp=2u
xwl_nor3 wl3 wl_all wl_b3 vdd vss nor2
xwl_buf3 wl_b3 wl_out3 vdd vss inv wn=1u wp=2u
xwl_nor4 wl4 wl_all wl_b4 vdd vss nor2
xwl_buf4 wl_b4 wl_out4 vdd vss inv wn=1u wp=2u
xwl_nor5 wl5 wl_all wl_b5 vdd vss nor2
xwl_buf5 wl_b5 wl_out5 vdd vss inv wn=1u wp=2u
xwl_nor6 wl6 wl_all wl_b6 vdd vss nor2
xwl_buf6 wl_b6 wl_out6 vdd vss inv wn=1u wp=2u
xwl_nor7 wl7 wl_all wl_b7 vdd vss nor2
xwl_buf7 wl_b7 wl_out7 vdd vss inv wn=1u wp=2u
xwl_nor8 wl8 wl_all wl_b8 vdd vss nor2
xwl_buf8 wl_b8 wl_out8 vdd vss inv wn=1u wp=2u
xwl_nor9 wl9 wl_all wl_b9 vdd vss nor2
xwl_buf9 wl_b9 wl_out9 vdd vss inv wn=1u wp=2u
xwl_nor10 wl10 wl_all wl_b10 vdd vss nor2
xwl_buf10 wl_b10 wl_out10 vdd vss inv wn=1u wp=2u
xwl_nor11 wl11 wl_all wl_b11 vdd vss nor2
xwl_buf11 wl_b11 wl_out11 vdd vss inv wn=1u wp=2u
xwl_nor12 wl12 wl_all wl_b12 vdd vss nor2
xwl_buf12 wl_b12 wl_out12 vdd vss inv wn=1u wp=2u
xwl_nor13 wl13 wl_all wl_b13 vdd vss nor2
xwl_buf13 wl_b13 wl_out13 vdd vss inv wn=1u wp=2u
xwl_nor14 wl14 wl_all wl_b14 vdd vss nor2
xwl_buf14 wl_b14 wl_out14 vdd vss inv wn=1u wp=2u
xwl_nor15 wl15 wl_all wl_b15 vdd vss nor2
xwl_buf15 wl_b15 wl_out15 vdd vss inv wn=1u wp=2u

* write data and enable
* wl_all also enables the write driver, so that the bit lines are held while every row is open
xdin_nor din wl_all din_b vdd vss nor2
xdin_buf din_b din_out vdd vss inv
xwe_nor we wl_all we_b vdd vss nor2
xwe_buf we_b we_out vdd vss inv

* pattern bits
xpattern_nand pattern0 pattern1 pattern_nand vdd vss nand2
xpattern_left pattern0 pattern_nand pattern_left vdd vss nand2
xpattern_right pattern1 pattern_nand pattern_right vdd vss nand2
xpattern_xor pattern_left pattern_right pat_lo vdd vss nand2
xpattern1_inv pattern1 pattern1_b vdd vss inv
xpattern_high pattern0 pattern1_b pat_hi vdd vss nor2

* threshold select
xthreshold thr_sel vth_lo vth_hi vth vdd vss threshold_select
.ends test_control
