* settle measurement on a deck that has no node out
* expect: fails
vother other 0 pwl(0 0.5 1u 0.5 1.5u 2.5 4u 2.5)
.control
tran 1n 4u
let t_edge = 1u
let t_last = 3.7u
let t_end = 4u
.include ../../benches/measure/settle.ctl
print settle_us
.endc
.end
