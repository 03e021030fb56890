* slew measurement asked for a fall on an output that rises
* expect: fails
vout out 0 pwl(0 0.5 1u 0.5 1.5u 2.5 4u 2.5)
.control
tran 1n 4u
let level_from = 1.6
let level_to = 1.0
let t_start = 1u
let t_stop = 4u
.include ../../benches/measure/slew.ctl
print slew_v_us
.endc
.end
