suipa int2 loop gain

.include ../cells/suipa_loop.sp

* int1 closed, int2 broken at its output by a tian probe (voltage and current injection)
vclose1 x1 fb1 0
vprobe x2 fb2 dc 0 ac 1
iprobe 0 x2 dc 0 ac 0

.control
set probe = x2
.endc
.include loop.inc

.end
