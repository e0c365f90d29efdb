.subckt row_driver x test pattern_bit row rx vref vdd vss

* input select
* transmission gates pick x or the test pattern bit, so the row carries no select gates
xtest_inv test test_b vdd vss inv
xpick_x_n x test_b bit vss sg13_lv_nmos w=0.5u l=0.13u
xpick_x_p x test bit vdd sg13_lv_pmos w=1u l=0.13u
xpick_pattern_n pattern_bit test bit vss sg13_lv_nmos w=0.5u l=0.13u
xpick_pattern_p pattern_bit test_b bit vdd sg13_lv_pmos w=1u l=0.13u

* row phase gate, which drives the output stage directly
xphase bit row drive_b vdd vss nand2 wn=2u wp=2u

* output stage on vref
* own n-well on vref keeps body effect off the pull-up, and 0.2 um gives its lowest threshold
xout_p rx drive_b vref vref sg13_lv_pmos w=8u l=0.2u
xout_n rx drive_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends row_driver
