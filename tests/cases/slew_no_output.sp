* slew measurement on a deck whose output has another name
* expect: fails
vother other 0 pwl(0 0.5 1u 0.5 1.5u 2.5 4u 2.5)
.control
tran 1n 4u
let level_from = 1.2
let level_to = 1.8
let t_start = 1u
let t_stop = 4u
.include ../../benches/measure/slew.ctl
print slew_v_us
.endc
.end
