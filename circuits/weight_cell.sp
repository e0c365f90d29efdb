.subckt weight_cell wl bl blb rx plate vdd vss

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
.ends weight_cell
