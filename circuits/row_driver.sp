.subckt row_driver x test pattern_bit row rx vref vdd vss

* input select
xtest_inv test test_b vdd vss inv
xpick_x x test_b pick_x_b vdd vss nand2
xpick_pattern pattern_bit test pick_pattern_b vdd vss nand2
xselect pick_x_b pick_pattern_b bit vdd vss nand2

* row phase gate and predriver
xphase bit row active_b vdd vss nand2
xpre1 active_b active vdd vss inv
xpre2 active drive_b vdd vss inv wn=1u wp=2u

* output stage on vref
* own n-well on vref keeps body effect off the pull-up, and 0.2 um gives its lowest threshold
xout_p rx drive_b vref vref sg13_lv_pmos w=8u l=0.2u
xout_n rx drive_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends row_driver
