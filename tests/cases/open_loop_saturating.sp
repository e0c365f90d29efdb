open-loop measure: an output that saturates at 0.6 V, so 0.8 V is never reached
vcm vcm 0 0.3
lfix out fixture 1g
vshift fixture inn dc 0.02
cin inn 0 1
vac inp vcm dc 0 ac 1
bamp mid 0 v = 0.6*tanh(2000*(v(inp) - v(inn))/0.6)
rpole mid out 1meg
cpole out 0 8p

.control
save out
.include benches/include/open_loop_measure.sp
.endc
.end
