* settle_wave: the settle bench's steps, written out for the datasheet's curves
.include ../../spice/arnica_slew.spice
.include ../buffer.inc
ven en 0 {vdd}
vin source 0 pwl(0 0.5 3u 0.5 3.01u 2.5 6u 2.5 6.01u 0.5 9u 0.5)
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include ../full_load.inc

.control
save v(out) i(vboost) i(vboost_return)
tran 2n 9u

* settling times, as the settle bench reads them
let t_edge = 3u
let t_last = 5.7u
let t_end = 6u
.include ../measure/settle.ctl
let rise_us = settle_us
let t_edge = 6u
let t_last = 8.7u
let t_end = 9u
.include ../measure/settle.ctl
let fall_us = settle_us
print rise_us fall_us

* columns: time (s), out (V), pull-up current from vdd_boost (A), pull-down current into vss_boost (A)
let pull_up = -i(vboost)
let pull_down = i(vboost_return)
set wr_singlescale
wrdata settle_wave.data v(out) pull_up pull_down
.endc
.end
