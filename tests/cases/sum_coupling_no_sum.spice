* wiring capacitance on other nets only
.subckt column_row sum x row plate vdd vss
Cw0 x row 3e-17
Cw1 plate vss 1f
.ends column_row
