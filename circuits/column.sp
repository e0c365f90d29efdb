.include circuits/integrator.sp
.include circuits/column_row.sp

.subckt column vdd vss vref vcm vrst_hi vrst_lo ibias clk
+ x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ din we trim0 trim1 trim2 trim3 trim4 test pattern0 pattern1 wl_all thr_sel vth_lo vth_hi
+ out decision

* phases
xphase clk test rst rst_b pre pre_b cmp cmp_b row strobe vdd vss phase_generator

* self-test and weight write
xtest wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl_all din we pattern0 pattern1 thr_sel vth_lo vth_hi
+ wlo0 wlo1 wlo2 wlo3 wlo4 wlo5 wlo6 wlo7 wlo8 wlo9 wlo10 wlo11 wlo12 wlo13 wlo14 wlo15
+ din_out we_out pat_lo pat_hi vth vdd vss test_control
xwrite din_out we_out bl blb vdd vss write_driver

* rows 0 to 7 carry the half-scale test pattern
xrow0 sum x0 test pat_lo row wlo0 bl blb vref vdd vss column_row
xrow1 sum x1 test pat_lo row wlo1 bl blb vref vdd vss column_row
xrow2 sum x2 test pat_lo row wlo2 bl blb vref vdd vss column_row
xrow3 sum x3 test pat_lo row wlo3 bl blb vref vdd vss column_row
xrow4 sum x4 test pat_lo row wlo4 bl blb vref vdd vss column_row
xrow5 sum x5 test pat_lo row wlo5 bl blb vref vdd vss column_row
xrow6 sum x6 test pat_lo row wlo6 bl blb vref vdd vss column_row
xrow7 sum x7 test pat_lo row wlo7 bl blb vref vdd vss column_row
xrow8 sum x8 test pat_hi row wlo8 bl blb vref vdd vss column_row
xrow9 sum x9 test pat_hi row wlo9 bl blb vref vdd vss column_row
xrow10 sum x10 test pat_hi row wlo10 bl blb vref vdd vss column_row
xrow11 sum x11 test pat_hi row wlo11 bl blb vref vdd vss column_row
xrow12 sum x12 test pat_hi row wlo12 bl blb vref vdd vss column_row
xrow13 sum x13 test pat_hi row wlo13 bl blb vref vdd vss column_row
xrow14 sum x14 test pat_hi row wlo14 bl blb vref vdd vss column_row
xrow15 sum x15 test pat_hi row wlo15 bl blb vref vdd vss column_row

* integrator, trim and comparator
xint vcm sum out amp_out amp_out vtrim ibias rst rst_b pre pre_b cmp cmp_b vdd vss integrator
xladder vrst_hi vrst_lo trim0 trim1 trim2 trim3 trim4 vtrim vdd vss trim_ladder
xlatch out vth strobe decision vdd vss strongarm_latch

* estimated wire loads, removed once the column is drawn
cwire_bl bl vss 20f
cwire_blb blb vss 20f
cwire_row row vss 20f
cwire_vth vth vss 5f
.ends column
