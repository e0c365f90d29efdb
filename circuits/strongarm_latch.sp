.subckt strongarm_latch inp inn strobe decision vdd vss

* strobe buffer
* sized for the pmos tail and both mirror resets
xstrobe strobe strobe_b vdd vss inv wn=1u wp=2u

* firing delay
* fires 11 to 17 ns after strobe rises, once the preamplifier has settled
* starved 0.5u/8u pull-down into 150 fF
xdelay_up delay_b strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xdelay_down delay_b strobe vss vss sg13_lv_nmos w=0.5u l=8u
xdelay_cap delay_b vss cap_cmim w=10u l=10u
xdelay delay_b delayed vdd vss inv
xfire_gate strobe delayed fire_b vdd vss nand2
* sized for the latch tail and the four precharge gates
xfire fire_b fire vdd vss inv wn=1u wp=2u

* threshold balance
* inn gets the 1 kOhm and 200 fF that inp sees behind the column output
xbalance_res inn inn_gate vss rsil w=0.5u l=72u
xbalance_cap inn_gate vss cap_cmim w=11.5u l=11.5u

* preamplifier nmos pair
* 1u/3u tail limits the pair to about 40 uA at 0.82 V
xntail ntail strobe vss vss sg13_lv_nmos w=1u l=3u
* 20 um2 each for offset, 1 um for a low threshold near 0.30 V
xnpair_inp pre_n inp ntail vss sg13_lv_nmos w=20u l=1u
xnpair_inn pre_p inn_gate ntail vss sg13_lv_nmos w=20u l=1u

* preamplifier pmos pair
* 2u/1u tail gives 20 to 50 uA at 0.30 V
xptail ptail strobe_b vdd vdd sg13_lv_pmos w=2u l=1u
* 12 um2 each for offset, carries the gain below 0.5 V
xppair_inp mirror_p inp ptail vdd sg13_lv_pmos w=12u l=1u
xppair_inn mirror_n inn_gate ptail vdd sg13_lv_pmos w=12u l=1u

* fold mirrors
* 3u/3u, long for a low gm against the pair and large for matching
xmirror_pd mirror_p mirror_p vss vss sg13_lv_nmos w=3u l=3u
xmirror_p pre_p mirror_p vss vss sg13_lv_nmos w=3u l=3u
xmirror_nd mirror_n mirror_n vss vss sg13_lv_nmos w=3u l=3u
xmirror_n pre_n mirror_n vss vss sg13_lv_nmos w=3u l=3u
* mirror gates are held low while strobe is low, so the mirrors leak nothing from the loads
xmirror_pr mirror_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmirror_nr mirror_n strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* preamplifier loads
* triode near 20 kOhm for a gain of 6 to 11 and outputs above 0.6 V
xload_p pre_p vss vdd vdd sg13_lv_pmos w=2u l=2u
xload_n pre_n vss vdd vdd sg13_lv_pmos w=2u l=2u

* latch input pair
* 4u/1u for matching, as only the preamplifier gain divides its offset
xtail tail fire vss vss sg13_lv_nmos w=4u l=0.13u
xinp p pre_p tail vss sg13_lv_nmos w=4u l=1u
xinn q pre_n tail vss sg13_lv_nmos w=4u l=1u

* regeneration core
* 2u/0.3u, regeneration well under 2 ns with little offset
xcnp out_p out_q p vss sg13_lv_nmos w=2u l=0.3u
xcnq out_q out_p q vss sg13_lv_nmos w=2u l=0.3u
xcpp out_p out_q vdd vdd sg13_lv_pmos w=2u l=0.3u
xcpq out_q out_p vdd vdd sg13_lv_pmos w=2u l=0.3u

* precharge
* small, every node is restored well within the low strobe time
xrop out_p fire vdd vdd sg13_lv_pmos w=1u l=0.13u
xroq out_q fire vdd vdd sg13_lv_pmos w=1u l=0.13u
xrp p fire vdd vdd sg13_lv_pmos w=1u l=0.13u
xrq q fire vdd vdd sg13_lv_pmos w=1u l=0.13u

* set and reset
* weak pull-ups keep the common-mode dip of both outputs from reaching the output latch
xset out_p set vdd vss inv wn=1u wp=0.3u
xreset out_q reset vdd vss inv wn=1u wp=0.3u

* output latch
xhold reset hold_b hold vdd vss nor2
xholdb set hold hold_b vdd vss nor2
xout hold_b decision vdd vss inv
.ends strongarm_latch
