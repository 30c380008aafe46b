* loop_known.sp    transconductor loop broken for double injection
cin  b2  0  0.5p
rin  b2  0  50k
g1   out 0  b2 0 1m
ro   out 0  100k
co   out 0  1p
rf   out a  20k
rg   a   0  20k
cg   a   0  0.3p
vinj b   a  dc 0 ac 0
vf   b   b2 0
iinj 0   b  ac 0
.control
set wr_singlescale
alter @vinj[acmag] = 1
ac dec 50 1k 10g
let return = v(a)
let forward = v(b)
wrdata build/tests/loop_voltage.txt return forward
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 50 1k 10g
let through = i(vinj)
let into = i(vf)
wrdata build/tests/loop_current.txt through into
.endc
.end
