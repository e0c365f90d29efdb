.subckt switch a b on on_b vdd vss wn=1u lnmos=0.13u wp=2u lp=0.13u
* main pair
xn a on b vss sg13_lv_nmos w={wn} l={lnmos}
xp a on_b b vdd sg13_lv_pmos w={wp} l={lp}

* half-size dummies on each side take back the channel charge of the main pair
xna a on_b a vss sg13_lv_nmos w={wn/2} l={lnmos}
xnb b on_b b vss sg13_lv_nmos w={wn/2} l={lnmos}
xpa a on a vdd sg13_lv_pmos w={wp/2} l={lp}
xpb b on b vdd sg13_lv_pmos w={wp/2} l={lp}
.ends switch
