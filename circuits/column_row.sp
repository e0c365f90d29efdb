.subckt column_row sum x test pattern_bit row wl bl blb vref vdd vss
xdriver x test pattern_bit row rx vref vdd vss row_driver
xcell wl bl blb rx plate vdd vss weight_cell
* top plate on the summing node, so the bottom plate's substrate parasitic sits on a driven net
xunit sum plate cap_cmim w=3.6u l=3.6u

* estimated wire loads, removed once the row is drawn
cwire_rx rx vss 5f
cwire_plate plate vss 2f
cwire_wl wl vss 10f
.ends column_row
