.subckt write_driver din we bl blb vdd vss

* enables
xwe_inv we we_b vdd vss inv
xdin_inv din din_b vdd vss inv

* bl
xbl_up din we bl_up_b vdd vss nand2
xbl_down din we_b bl_down vdd vss nor2
* wide because sixteen cells flip together under wl_all
xbl_p bl bl_up_b vdd vdd sg13_lv_pmos w=8u l=0.13u
xbl_n bl bl_down vss vss sg13_lv_nmos w=4u l=0.13u

* blb
xblb_up din_b we blb_up_b vdd vss nand2
xblb_down din_b we_b blb_down vdd vss nor2
xblb_p blb blb_up_b vdd vdd sg13_lv_pmos w=8u l=0.13u
xblb_n blb blb_down vss vss sg13_lv_nmos w=4u l=0.13u
.ends write_driver
