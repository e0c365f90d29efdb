.subckt opamp inp inn out ibias vdd vss

* bias mirror
* every pmos unit is 10u/1u at 10 uA, wide for a saturation voltage near 0.15 V
xmb ibias ibias vdd vdd sg13_lv_pmos w=10u l=1u
* two units for the 20 uA tail, 60 mV clear of triode at slow_cold 1.08 V
xm5a tail ibias vdd vdd sg13_lv_pmos w=10u l=1u
xm5b tail ibias vdd vdd sg13_lv_pmos w=10u l=1u

* input pair
* moderate inversion for gm near 130 uS, 1 um for a lower threshold and matching
xm1 pd1 inn tail vdd sg13_lv_pmos w=16u l=1u
xm2 pn1 inp tail vdd sg13_lv_pmos w=16u l=1u

* pair cascodes
* gates on vss hold pd1 and pn1 one source-gate voltage up, between the pair's saturation and the cascode's
* 4u/0.3u needs the source-gate voltage of a 10u/1u unit and adds little capacitance on pd1 and pn1
xm1c d1 vss pd1 vdd sg13_lv_pmos w=4u l=0.3u
xm2c n1 vss pn1 vdd sg13_lv_pmos w=4u l=0.3u

* wide-swing cascode mirror
* n1 is one m6 gate voltage above vss (0.29 V at fast_hot), so both levels run near weak inversion
* short bottom devices, since their gates on d1 set the mirror pole
xm3 x3 d1 vss vss sg13_lv_nmos w=4u l=0.5u
xm4 x4 d1 vss vss sg13_lv_nmos w=4u l=0.5u
xm3c d1 vcas x3 vss sg13_lv_nmos w=16u l=0.5u
xm4c n1 vcas x4 vss sg13_lv_nmos w=16u l=0.5u

* cascode bias
* one unit into a replica of the cascodes on m14, which sits in triode
* m14 sets x3 and x4 near 0.15 V, the split of the headroom under n1 that keeps every hot corner above 66 dB,
* ff at 1.08 V and out = 0.8 V included
xm12 vcas ibias vdd vdd sg13_lv_pmos w=10u l=1u
xm13 vcas vcas ny vss sg13_lv_nmos w=16u l=0.5u
xm14 ny vcas vss vss sg13_lv_nmos w=2.4u l=1u

* second stage
* gm6 near 700 uS at 50 uA keeps p2 well above every crossover
* five 4u/1u units, each the size of m10, so both sit at one threshold
xm6a out n1 vss vss sg13_lv_nmos w=4u l=1u
xm6b out n1 vss vss sg13_lv_nmos w=4u l=1u
xm6c out n1 vss vss sg13_lv_nmos w=4u l=1u
xm6d out n1 vss vss sg13_lv_nmos w=4u l=1u
xm6e out n1 vss vss sg13_lv_nmos w=4u l=1u
* five units for 50 uA
xm7a out ibias vdd vdd sg13_lv_pmos w=10u l=1u
xm7b out ibias vdd vdd sg13_lv_pmos w=10u l=1u
xm7c out ibias vdd vdd sg13_lv_pmos w=10u l=1u
xm7d out ibias vdd vdd sg13_lv_pmos w=10u l=1u
xm7e out ibias vdd vdd sg13_lv_pmos w=10u l=1u

* miller compensation
* 250 fF sets gm1/cc near 2 pi 80 MHz
xcc out nc cap_cmim w=12.9u l=12.9u
* triode lead resistor, two units, zero near 1.2 gm1/cc
xrca nc vrc n1 vss sg13_lv_nmos w=3.25u l=2u
xrcb nc vrc n1 vss sg13_lv_nmos w=3.25u l=2u

* replica bias for rc
* one unit, 10 uA down the stack
xm11 vrc ibias vdd vdd sg13_lv_pmos w=10u l=1u
* size of rc, so its overdrive is the overdrive of rc
xm9a vrc vrc nr vss sg13_lv_nmos w=3.25u l=2u
xm9b vrc vrc nr vss sg13_lv_nmos w=3.25u l=2u
* at the current density and length of m6, so nr sits at the gate voltage of m6
xm10 nr nr vss vss sg13_lv_nmos w=4u l=1u
.ends opamp
