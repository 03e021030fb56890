* settle measurement on a known falling edge with undershoot
* expect: settle_us 1.3957 0.002
vout out 0 pwl(0 2.5 1u 2.5 2.2u 0.48 2.5u 0.503 2.9u 0.5 5u 0.5)
.control
tran 1n 5u
let t_edge = 1u
let t_last = 4.7u
let t_end = 5u
.include ../../benches/measure/settle.ctl
print settle_us
.endc
.end
