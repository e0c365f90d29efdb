.subckt inv a y vdd vss wn=0.5u wp=1u l=0.13u
* pmos twice the nmos width for roughly equal edges
xp y a vdd vdd sg13_lv_pmos w={wp} l={l}
xn y a vss vss sg13_lv_nmos w={wn} l={l}
.ends inv
