.subckt loop_fixture amp_out amp_load sum out rst rst_b pre pre_b cmp cmp_b row bl blb vdd rows_on=1
xsrc vdd vref vcm vrst_hi vrst_lo ibias bench_sources

* trim at mid code
vlow low 0 0
vhigh high 0 {vdd}
xladder vrst_hi vrst_lo low low low low high vtrim vdd 0 trim_ladder

* every row's input high unless rows_on is 0, weights held through the word lines
vrow_input row_input 0 {rows_on*vdd}
vwl wl 0 {vdd}
xrow1 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow2 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow3 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow4 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow5 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow6 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow7 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow8 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow9 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow10 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow11 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow12 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow13 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow14 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow15 sum row_input low low row wl bl blb vref vdd 0 column_row
xrow16 sum row_input low low row wl bl blb vref vdd 0 column_row

xint vcm sum out amp_out amp_load vtrim ibias rst rst_b pre pre_b cmp cmp_b vdd 0 integrator
* sampling load and the self-test latch, strobe held low
xload out 0 cap_cmim w=11.5u l=11.5u
vth vth 0 0.56
vstrobe strobe 0 0
xlatch out vth strobe decision vdd 0 strongarm_latch
.ends loop_fixture
