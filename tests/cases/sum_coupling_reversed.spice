* the same couplings as the known case with the larger switching one first and the smaller split
.subckt column_row sum x row plate vdd vss
Cw0 sum row 3e-17
Cw1 sum x 1e-17
Cw2 sum vss 3f
Cw3 x sum 1e-17
Cw4 sum plate 1.5e-16
.ends column_row
