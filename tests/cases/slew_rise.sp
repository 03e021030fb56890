* slew measurement on a rising edge with a kick below its start, then 4 V/us
* expect: slew_v_us 4.0 0.01
vout out 0 pwl(0 0.5 1u 0.5 1.01u 0.43 1.05u 0.9 1.1u 1.0 1.3u 1.8 1.5u 2.5 4u 2.5)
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
