* rest body: boost supply currents with the deck's buffer xdut settled at the tap
.include ../buffer.inc
ven en 0 {vdd}
vin source 0 {vin}
.include ../full_load.inc

.control
* The run starts from the operating point at the tap, and 10 us lets any slow
* tail die away before the last 2 us are read.
save v(out) v(inp) i(vboost) i(vboost_return)
tran 10n 10u 0 10n

let boost_up = -i(vboost)
let boost_down = i(vboost_return)
let error = v(out) - v(inp)
meas tran up_max max boost_up from=8u to=10u
meas tran down_max max boost_down from=8u to=10u
meas tran error_avg avg error from=8u to=10u

let boost_up_ua = up_max * 1e6
let boost_down_ua = down_max * 1e6
let boost_ua = max(up_max, down_max) * 1e6
let rest_error_mv = error_avg * 1000
print boost_ua boost_up_ua boost_down_ua rest_error_mv
.endc
