.subckt strongarm_latch inp inn strobe decision vdd vss

* inn balance
* inp sees the column output, about 2 kOhm and 200 fF, while inn sees a 1 kOhm switch and
* wire, so inn gets the missing 1 kOhm and 200 fF to keep the kickback common mode
xrinn inn inn_gate vss rsil w=0.5u l=72u
xcinn inn_gate vss cap_cmim w=11.5u l=11.5u

* strobe complement for the pmos tail
* sized to drive the pmos tail and the mirror resets
xstrobe strobe strobe_b vdd vss inv wn=1u wp=2u

* nmos input pair
* 0.3 um channels keep both thresholds low at slow_cold with little gate area, since
* gate charge pumped by the tail nodes kicks back onto the inputs
* tail switches twice the pair width so they sit in triode and the pair sets the current
xntail ntail strobe vss vss sg13_lv_nmos w=2u l=0.13u
xninp p inp ntail vss sg13_lv_nmos w=1u l=0.3u
xninn q inn_gate ntail vss sg13_lv_nmos w=1u l=0.3u

* pmos input pair
* each pmos drain feeds a mirror that pulls down the opposite side, so this pair alone
* can discharge p and q when the nmos pair is off near 0.3 V
xptail ptail strobe_b vdd vdd sg13_lv_pmos w=4u l=0.13u
xpinp mirror_q inp ptail vdd sg13_lv_pmos w=2u l=0.3u
xpinn mirror_p inn_gate ptail vdd sg13_lv_pmos w=2u l=0.3u
* long mirror devices for a low threshold under the pmos drains
xmpd mirror_p mirror_p vss vss sg13_lv_nmos w=2u l=1u
xmp p mirror_p vss vss sg13_lv_nmos w=2u l=1u
xmqd mirror_q mirror_q vss vss sg13_lv_nmos w=2u l=1u
xmq q mirror_q vss vss sg13_lv_nmos w=2u l=1u
* mirror gates are grounded in precharge to stop leakage from the precharged nodes
* small resets, they only hold the gates low
xmpr mirror_p strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmqr mirror_q strobe_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* regeneration core
* minimum length for fast regeneration
xcnp out_p out_q p vss sg13_lv_nmos w=1u l=0.13u
xcnq out_q out_p q vss sg13_lv_nmos w=1u l=0.13u
xcpp out_p out_q vdd vdd sg13_lv_pmos w=1u l=0.13u
xcpq out_q out_p vdd vdd sg13_lv_pmos w=1u l=0.13u

* precharge
* small devices restore every node well within the low strobe time
xrop out_p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xroq out_q strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xrp p strobe vdd vdd sg13_lv_pmos w=1u l=0.13u
xrq q strobe vdd vdd sg13_lv_pmos w=1u l=0.13u

* set and reset of the output latch
* weak pull-ups keep the switching point low, so the common-mode dip of both outputs
* early in evaluation does not reach the latch
xset out_p set vdd vss inv wn=1u wp=0.3u
xreset out_q reset vdd vss inv wn=1u wp=0.3u

* output latch, holds from one strobe to the next
xhold reset hold_b hold vdd vss nor2
xholdb set hold hold_b vdd vss nor2
xout hold_b decision vdd vss inv
.ends strongarm_latch
