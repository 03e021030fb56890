* offset: output error at {vin}, unity gain into the full load
.include ../spice/arnica_slew.spice
.include buffer.inc
ven en 0 {vdd}
.param vin=1.5

vin source 0 {vin}
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include full_load.inc

.control
save v(out) v(inp) v(vdd) v(xdut.xamplifier.tail)

* A failed operating point falls back to a transient one without a word, so the error is read
* after 4 us of transient from it, and the drift between the last two microseconds is printed.
tran 10n 6u
let error = v(out) - v(inp)
let tail_vsd = v(vdd) - v(xdut.xamplifier.tail)
meas tran error_early avg error from=4u to=5u
meas tran error_late avg error from=5u to=6u
meas tran tail_vsd_v avg tail_vsd from=5u to=6u
let error_mv = error_late * 1000
let drift_uv = (error_late - error_early) * 1e6
print error_mv drift_uv tail_vsd_v
.endc
.end
