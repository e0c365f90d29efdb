.subckt nor2 a b y vdd vss wn=0.5u wp=2u l=0.13u
* series pmos doubled against the pull-up of the inverter
xp1 mid a vdd vdd sg13_lv_pmos w={wp} l={l}
xp2 y b mid vdd sg13_lv_pmos w={wp} l={l}
xn1 y a vss vss sg13_lv_nmos w={wn} l={l}
xn2 y b vss vss sg13_lv_nmos w={wn} l={l}
.ends nor2
