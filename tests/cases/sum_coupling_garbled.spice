* one capacitance is no number
.subckt column_row sum x row plate vdd vss
Cw0 sum row 3e-17
Cw1 sum x two_aF
.ends column_row
