* settle measurement on a known rising edge with overshoot
* expect: settle_us 0.6957 0.002
vout out 0 pwl(0 0.5 1u 0.5 1.5u 2.52 1.8u 2.497 2.2u 2.5 4u 2.5)
.control
tran 1n 4u
let t_edge = 1u
let t_last = 3.7u
let t_end = 4u
.include ../../benches/measure/settle.ctl
print settle_us
.endc
.end
