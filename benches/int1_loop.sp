suipa int1 loop gain

.include ../cells/suipa_loop.sp

* int2 closed, int1 broken at its output by a tian probe (voltage and current injection)
vclose2 x2 fb2 0
vprobe x1 fb1 dc 0 ac 1
iprobe 0 x1 dc 0 ac 0

.control
set probe = x1
.endc
.include loop.inc

.end
