* slew measurement on a falling edge whose kick crosses the upper level twice, then 2 V/us
* expect: slew_v_us 2.0 0.01
vout out 0 pwl(0 2.5 1u 2.5 1.02u 1.5 1.05u 2.0 1.1u 1.9 1.25u 1.6 1.55u 1.0 1.8u 0.5 4u 0.5)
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
