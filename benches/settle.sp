* settle: 0.5 to 2.5 V step and back into the full load
.include ../spice/arnica_slew.spice
.include buffer.inc
ven en 0 {vdd}
vin source 0 pwl(0 0.5 3u 0.5 3.01u 2.5 6u 2.5 6.01u 0.5 9u 0.5)
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include full_load.inc

.control
save v(out) v(xdut.xamplifier.gate)
tran 2n 9u

* second-stage gate at rest
meas tran gate_rest avg v(xdut.xamplifier.gate) from=2.7u to=3u

* rising step
let t_edge = 3u
let t_last = 5.7u
let t_end = 6u
.include measure/settle.ctl
let rise_us = settle_us
meas tran rise_gate_low min v(xdut.xamplifier.gate) from=3u to=6u
meas tran rise_gate_high max v(xdut.xamplifier.gate) from=3u to=6u

* falling step
let t_edge = 6u
let t_last = 8.7u
let t_end = 9u
.include measure/settle.ctl
let fall_us = settle_us
meas tran fall_gate_low min v(xdut.xamplifier.gate) from=6u to=9u
meas tran fall_gate_high max v(xdut.xamplifier.gate) from=6u to=9u

let rise_gate_low_mv = (rise_gate_low - gate_rest) * 1000
let rise_gate_high_mv = (rise_gate_high - gate_rest) * 1000
let fall_gate_low_mv = (fall_gate_low - gate_rest) * 1000
let fall_gate_high_mv = (fall_gate_high - gate_rest) * 1000
print rise_us fall_us rise_gate_low_mv rise_gate_high_mv fall_gate_low_mv fall_gate_high_mv
.endc
.end
