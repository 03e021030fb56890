* clearance: rest difference of inp and fb against the detector's thresholds, in one mismatch sample
.include ../spice/arnica_slew.spice
.include buffer.inc
ven en 0 {vdd}
vin source 0 {vin}
xdut vdd 0 vdd_boost vss_boost ibias en inp fb out arnica_slew
.include full_load.inc

* open-loop paths, 1 TOhm until the sweep
rloop out fb 1m
rdrive fb_drive fb 1e12
bdrive fb_drive 0 v = v(inp) - v(difference)
vdifference difference 0 0
rhold out hold 1e12
vhold hold 0 {vin}

.control
save v(inp) v(fb) v(out) i(vboost) i(vboost_return)

* closed loop at rest
* A failed operating point would become a transient one without a word, so the rest
* difference is read from the last microsecond of a transient.
tran 20n 3u
let rest = v(inp) - v(fb)
meas tran rest_early avg rest from=1u to=2u
meas tran rest_late avg rest from=2u to=3u
meas tran out_rest avg v(out) from=2u to=3u
let rest_mv = rest_late * 1000
let rest_drift_uv = (rest_late - rest_early) * 1e6
print rest_mv rest_drift_uv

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
.include measure/clearance.ctl
print threshold_up_mv threshold_down_mv
print clearance_up_mv clearance_down_mv
.endc
.end
