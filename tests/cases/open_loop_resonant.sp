open-loop measure: the same amplifier through a fixture that resonates near 6 Hz
vcm vcm 0 0.3
lfix out fixture 1g
vshift fixture inn dc 0.02
cin inn 0 0.7p
vac inp vcm dc 0 ac 1
eamp mid 0 inp inn 2000
rpole mid out 1meg
cpole out 0 8p

.control
save out
.include benches/include/open_loop_measure.sp
.endc
.end
