.subckt column_row sum x test pattern_bit row wl bl blb vref vdd vss

* input select
xtest_p test_b test vdd vdd sg13_lv_pmos w=1u l=0.13u
xtest_n test_b test vss vss sg13_lv_nmos w=0.5u l=0.13u
* transmission gates pick x or the test pattern bit, so the row carries no select gates
xpick_x_n x test_b bit vss sg13_lv_nmos w=0.5u l=0.13u
xpick_x_p x test bit vdd sg13_lv_pmos w=1u l=0.13u
xpick_pattern_n pattern_bit test bit vss sg13_lv_nmos w=0.5u l=0.13u
xpick_pattern_p pattern_bit test_b bit vdd sg13_lv_pmos w=1u l=0.13u

* row phase gate
* 2 um devices drive the output stage's gates directly
xphase_p1 drive_b bit vdd vdd sg13_lv_pmos w=2u l=0.13u
xphase_p2 drive_b row vdd vdd sg13_lv_pmos w=2u l=0.13u
xphase_n1 drive_b bit mid vss sg13_lv_nmos w=2u l=0.13u
xphase_n2 mid row vss vss sg13_lv_nmos w=2u l=0.13u

* output stage on vref
* own n-well on vref keeps body effect off the pull-up, and 0.2 um gives its lowest threshold
xout_p rx drive_b vref vref sg13_lv_pmos w=8u l=0.2u
xout_n rx drive_b vss vss sg13_lv_nmos w=2u l=0.13u

* storage latch
* minimum pull-up so the access device wins a write at sf_cold
xpullup_q q qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpulldown_q q qb vss vss sg13_lv_nmos w=0.6u l=0.13u
xpullup_qb qb q vdd vdd sg13_lv_pmos w=0.15u l=0.13u
xpulldown_qb qb q vss vss sg13_lv_nmos w=0.6u l=0.13u

* access
xaccess_q bl wl q vss sg13_lv_nmos w=0.5u l=0.13u
xaccess_qb blb wl qb vss sg13_lv_nmos w=0.5u l=0.13u

* plate gate
* the pmos carries the 0.6 v level, and 0.2 um sits at its lowest threshold
xgate_p rx qb plate vdd sg13_lv_pmos w=3u l=0.2u
* short narrow nmos for the falling edge only, because a long one leaks into a floating plate
xgate_n rx q plate vss sg13_lv_nmos w=0.3u l=0.13u

* unit capacitor
* top plate on the summing node, so the bottom plate's substrate parasitic sits on a driven net
xunit sum plate cap_cmim w=3.6u l=3.6u
.ends column_row
