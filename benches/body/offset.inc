* offset body: output error at {vin}, and the dead zone's clearance of the rest point, in one
* mismatch sample, around the deck's buffer xdut with its loop open at fb
.include ../buffer.inc
ven en 0 {vdd}
vin source 0 {vin}
.include ../full_load.inc

* open-loop paths, 1 TOhm until the sweep
rloop out fb 1m
rdrive fb_drive fb 1e12
bdrive fb_drive 0 v = v(inp) - v(difference)
vdifference difference 0 0
rhold out hold 1e12
vhold hold 0 {vin}

.control
save v(out) v(inp) v(fb) v(vdd) v(xdut.xamplifier.tail) i(vboost) i(vboost_return)

* closed loop at rest
* A failed operating point falls back to a transient one without a word, so the error is read
* after 4 us of transient from it, and the drift between the last two microseconds is printed.
tran 10n 6u
let error = v(out) - v(inp)
let rest = v(inp) - v(fb)
* the tail device's own drop: from vdd in the lower half, to vss in the upper
if polarity > 0
  let tail_drop = v(vdd) - v(xdut.xamplifier.tail)
else
  let tail_drop = v(xdut.xamplifier.tail)
end
meas tran error_early avg error from=4u to=5u
meas tran error_late avg error from=5u to=6u
meas tran rest_late avg rest from=5u to=6u
meas tran out_rest avg v(out) from=5u to=6u
meas tran tail_drop_v avg tail_drop from=5u to=6u
let error_mv = error_late * 1000
let drift_uv = (error_late - error_early) * 1e6
let rest_mv = rest_late * 1000
print error_mv drift_uv tail_drop_v rest_mv

* loop open, out held at its rest level, fb swept below and above inp
* The sample's mismatch stays across alter, so the thresholds belong to the same draw as the rest point.
alter vhold = $&out_rest
alter rhold = 1m
alter rloop = 1e12
alter rdrive = 1m
* 2 mV steps read each threshold within 0.25 mV of 1 mV steps, on the near side, and halve the
* points that the extracted leaves make slow.
dc vdifference -100m 100m 2m
let rest_difference = tran1.rest_late
.include ../measure/clearance.ctl
print threshold_up_mv threshold_down_mv
print clearance_up_mv clearance_down_mv
.endc
