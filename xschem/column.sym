v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist column"
template="name=x1"
default_schematic=ignore
comment="subcircuit column of circuits/column.sp, which the deck includes"
}
V {}
S {}
E {}
L 4 -160 -520 160 -520 {}
L 4 -160 520 160 520 {}
L 4 -160 -520 -160 520 {}
L 4 160 -520 160 520 {}
L 4 -100 -560 -100 -520 {}
L 4 -100 520 -100 560 {}
L 4 -60 -560 -60 -520 {}
L 4 -40 -560 -40 -520 {}
L 4 -20 -560 -20 -520 {}
L 4 0 -560 0 -520 {}
L 4 60 -560 60 -520 {}
L 4 -200 -480 -160 -480 {}
L 4 -200 -440 -160 -440 {}
L 4 -200 -420 -160 -420 {}
L 4 -200 -400 -160 -400 {}
L 4 -200 -380 -160 -380 {}
L 4 -200 -360 -160 -360 {}
L 4 -200 -340 -160 -340 {}
L 4 -200 -320 -160 -320 {}
L 4 -200 -300 -160 -300 {}
L 4 -200 -280 -160 -280 {}
L 4 -200 -260 -160 -260 {}
L 4 -200 -240 -160 -240 {}
L 4 -200 -220 -160 -220 {}
L 4 -200 -200 -160 -200 {}
L 4 -200 -180 -160 -180 {}
L 4 -200 -160 -160 -160 {}
L 4 -200 -140 -160 -140 {}
L 4 -200 -100 -160 -100 {}
L 4 -200 -80 -160 -80 {}
L 4 -200 -60 -160 -60 {}
L 4 -200 -40 -160 -40 {}
L 4 -200 -20 -160 -20 {}
L 4 -200 0 -160 0 {}
L 4 -200 20 -160 20 {}
L 4 -200 40 -160 40 {}
L 4 -200 60 -160 60 {}
L 4 -200 80 -160 80 {}
L 4 -200 100 -160 100 {}
L 4 -200 120 -160 120 {}
L 4 -200 140 -160 140 {}
L 4 -200 160 -160 160 {}
L 4 -200 180 -160 180 {}
L 4 -200 200 -160 200 {}
L 4 -200 220 -160 220 {}
L 4 -200 240 -160 240 {}
L 4 -200 280 -160 280 {}
L 4 -200 300 -160 300 {}
L 4 -200 320 -160 320 {}
L 4 -200 340 -160 340 {}
L 4 -200 360 -160 360 {}
L 4 -200 400 -160 400 {}
L 4 -200 420 -160 420 {}
L 4 -200 440 -160 440 {}
L 4 -200 480 -160 480 {}
L 4 -200 500 -160 500 {}
L 4 40 520 40 560 {}
L 4 60 520 60 560 {}
L 4 160 -20 200 -20 {}
L 4 160 20 200 20 {}
B 5 -102.5 -562.5 -97.5 -557.5 {name=vdd dir=inout}
B 5 -102.5 557.5 -97.5 562.5 {name=vss dir=inout}
B 5 -62.5 -562.5 -57.5 -557.5 {name=vref dir=in}
B 5 -42.5 -562.5 -37.5 -557.5 {name=vcm dir=in}
B 5 -22.5 -562.5 -17.5 -557.5 {name=vrst_hi dir=in}
B 5 -2.5 -562.5 2.5 -557.5 {name=vrst_lo dir=in}
B 5 57.5 -562.5 62.5 -557.5 {name=ibias dir=in}
B 5 -202.5 -482.5 -197.5 -477.5 {name=clk dir=in}
B 5 -202.5 -442.5 -197.5 -437.5 {name=x0 dir=in}
B 5 -202.5 -422.5 -197.5 -417.5 {name=x1 dir=in}
B 5 -202.5 -402.5 -197.5 -397.5 {name=x2 dir=in}
B 5 -202.5 -382.5 -197.5 -377.5 {name=x3 dir=in}
B 5 -202.5 -362.5 -197.5 -357.5 {name=x4 dir=in}
B 5 -202.5 -342.5 -197.5 -337.5 {name=x5 dir=in}
B 5 -202.5 -322.5 -197.5 -317.5 {name=x6 dir=in}
B 5 -202.5 -302.5 -197.5 -297.5 {name=x7 dir=in}
B 5 -202.5 -282.5 -197.5 -277.5 {name=x8 dir=in}
B 5 -202.5 -262.5 -197.5 -257.5 {name=x9 dir=in}
B 5 -202.5 -242.5 -197.5 -237.5 {name=x10 dir=in}
B 5 -202.5 -222.5 -197.5 -217.5 {name=x11 dir=in}
B 5 -202.5 -202.5 -197.5 -197.5 {name=x12 dir=in}
B 5 -202.5 -182.5 -197.5 -177.5 {name=x13 dir=in}
B 5 -202.5 -162.5 -197.5 -157.5 {name=x14 dir=in}
B 5 -202.5 -142.5 -197.5 -137.5 {name=x15 dir=in}
B 5 -202.5 -102.5 -197.5 -97.5 {name=wl0 dir=in}
B 5 -202.5 -82.5 -197.5 -77.5 {name=wl1 dir=in}
B 5 -202.5 -62.5 -197.5 -57.5 {name=wl2 dir=in}
B 5 -202.5 -42.5 -197.5 -37.5 {name=wl3 dir=in}
B 5 -202.5 -22.5 -197.5 -17.5 {name=wl4 dir=in}
B 5 -202.5 -2.5 -197.5 2.5 {name=wl5 dir=in}
B 5 -202.5 17.5 -197.5 22.5 {name=wl6 dir=in}
B 5 -202.5 37.5 -197.5 42.5 {name=wl7 dir=in}
B 5 -202.5 57.5 -197.5 62.5 {name=wl8 dir=in}
B 5 -202.5 77.5 -197.5 82.5 {name=wl9 dir=in}
B 5 -202.5 97.5 -197.5 102.5 {name=wl10 dir=in}
B 5 -202.5 117.5 -197.5 122.5 {name=wl11 dir=in}
B 5 -202.5 137.5 -197.5 142.5 {name=wl12 dir=in}
B 5 -202.5 157.5 -197.5 162.5 {name=wl13 dir=in}
B 5 -202.5 177.5 -197.5 182.5 {name=wl14 dir=in}
B 5 -202.5 197.5 -197.5 202.5 {name=wl15 dir=in}
B 5 -202.5 217.5 -197.5 222.5 {name=din dir=in}
B 5 -202.5 237.5 -197.5 242.5 {name=we dir=in}
B 5 -202.5 277.5 -197.5 282.5 {name=trim0 dir=in}
B 5 -202.5 297.5 -197.5 302.5 {name=trim1 dir=in}
B 5 -202.5 317.5 -197.5 322.5 {name=trim2 dir=in}
B 5 -202.5 337.5 -197.5 342.5 {name=trim3 dir=in}
B 5 -202.5 357.5 -197.5 362.5 {name=trim4 dir=in}
B 5 -202.5 397.5 -197.5 402.5 {name=test dir=in}
B 5 -202.5 417.5 -197.5 422.5 {name=pattern0 dir=in}
B 5 -202.5 437.5 -197.5 442.5 {name=pattern1 dir=in}
B 5 -202.5 477.5 -197.5 482.5 {name=wl_all dir=in}
B 5 -202.5 497.5 -197.5 502.5 {name=thr_sel dir=in}
B 5 37.5 557.5 42.5 562.5 {name=vth_lo dir=in}
B 5 57.5 557.5 62.5 562.5 {name=vth_hi dir=in}
B 5 197.5 -22.5 202.5 -17.5 {name=out dir=out}
B 5 197.5 17.5 202.5 22.5 {name=decision dir=out}
T {vdd} -94 -515 1 0 0.2 0.2 {}
T {vss} -94 515 1 1 0.2 0.2 {}
T {vref} -54 -515 1 0 0.2 0.2 {}
T {vcm} -34 -515 1 0 0.2 0.2 {}
T {vrst_hi} -14 -515 1 0 0.2 0.2 {}
T {vrst_lo} 6 -515 1 0 0.2 0.2 {}
T {ibias} 66 -515 1 0 0.2 0.2 {}
T {clk} -155 -486 0 0 0.2 0.2 {}
T {x0} -155 -446 0 0 0.2 0.2 {}
T {x1} -155 -426 0 0 0.2 0.2 {}
T {x2} -155 -406 0 0 0.2 0.2 {}
T {x3} -155 -386 0 0 0.2 0.2 {}
T {x4} -155 -366 0 0 0.2 0.2 {}
T {x5} -155 -346 0 0 0.2 0.2 {}
T {x6} -155 -326 0 0 0.2 0.2 {}
T {x7} -155 -306 0 0 0.2 0.2 {}
T {x8} -155 -286 0 0 0.2 0.2 {}
T {x9} -155 -266 0 0 0.2 0.2 {}
T {x10} -155 -246 0 0 0.2 0.2 {}
T {x11} -155 -226 0 0 0.2 0.2 {}
T {x12} -155 -206 0 0 0.2 0.2 {}
T {x13} -155 -186 0 0 0.2 0.2 {}
T {x14} -155 -166 0 0 0.2 0.2 {}
T {x15} -155 -146 0 0 0.2 0.2 {}
T {wl0} -155 -106 0 0 0.2 0.2 {}
T {wl1} -155 -86 0 0 0.2 0.2 {}
T {wl2} -155 -66 0 0 0.2 0.2 {}
T {wl3} -155 -46 0 0 0.2 0.2 {}
T {wl4} -155 -26 0 0 0.2 0.2 {}
T {wl5} -155 -6 0 0 0.2 0.2 {}
T {wl6} -155 14 0 0 0.2 0.2 {}
T {wl7} -155 34 0 0 0.2 0.2 {}
T {wl8} -155 54 0 0 0.2 0.2 {}
T {wl9} -155 74 0 0 0.2 0.2 {}
T {wl10} -155 94 0 0 0.2 0.2 {}
T {wl11} -155 114 0 0 0.2 0.2 {}
T {wl12} -155 134 0 0 0.2 0.2 {}
T {wl13} -155 154 0 0 0.2 0.2 {}
T {wl14} -155 174 0 0 0.2 0.2 {}
T {wl15} -155 194 0 0 0.2 0.2 {}
T {din} -155 214 0 0 0.2 0.2 {}
T {we} -155 234 0 0 0.2 0.2 {}
T {trim0} -155 274 0 0 0.2 0.2 {}
T {trim1} -155 294 0 0 0.2 0.2 {}
T {trim2} -155 314 0 0 0.2 0.2 {}
T {trim3} -155 334 0 0 0.2 0.2 {}
T {trim4} -155 354 0 0 0.2 0.2 {}
T {test} -155 394 0 0 0.2 0.2 {}
T {pattern0} -155 414 0 0 0.2 0.2 {}
T {pattern1} -155 434 0 0 0.2 0.2 {}
T {wl_all} -155 474 0 0 0.2 0.2 {}
T {thr_sel} -155 494 0 0 0.2 0.2 {}
T {vth_lo} 46 515 1 1 0.2 0.2 {}
T {vth_hi} 66 515 1 1 0.2 0.2 {}
T {out} 155 -26 0 1 0.2 0.2 {}
T {decision} 155 14 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 0 0 0 0.2 0.2 {hcenter=true}
