open-loop measure: 2000 with one pole at 20 kHz, read clear of the fixture
vcm vcm 0 0.3
lfix out fixture 1g
vshift fixture inn dc 0.02
cin inn 0 1
vac inp vcm dc 0 ac 1
eamp mid 0 inp inn 2000
rpole mid out 1meg
cpole out 0 8p

.control
save out
.include benches/include/open_loop_measure.sp
.endc
.end
