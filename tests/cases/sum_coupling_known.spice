* sum couples 0.15 fF to plate, 0.03 fF to row in two pieces, 0.02 fF to x and 3 fF to vss
.subckt column_row sum x row plate vdd vss
Cw0 sum plate 1.5e-16
Cw1 sum row 2e-17
Cw2 row sum 1e-17
Cw3 x sum 0.02f
Cw4 sum vss 3f
Cw5 row x 5e-15
X0 plate row x vss sg13_lv_nmos w=1u l=1u
.ends column_row
