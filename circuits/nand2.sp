.subckt nand2 a b y vdd vss wn=1u wp=1u l=0.13u
* series nmos doubled to match the inverter pull-down
xp1 y a vdd vdd sg13_lv_pmos w={wp} l={l}
xp2 y b vdd vdd sg13_lv_pmos w={wp} l={l}
xn1 y a mid vss sg13_lv_nmos w={wn} l={l}
xn2 mid b vss vss sg13_lv_nmos w={wn} l={l}
.ends nand2
