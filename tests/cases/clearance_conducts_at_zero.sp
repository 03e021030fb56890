* clearance measurement: the pull-up device reaches 1 uA at -10 mV, on the wrong side, after a stale threshold
* expect: fails
vdifference difference 0 0
vboost supply 0 5
vboost_return return 0 0
bup supply 0 i = 0.5m * max(v(difference) + 12m, 0)
bdown 0 return i = 0.5m * max(-51.7m - v(difference), 0)
.control
dc vdifference -150m 150m 1m
let rest_difference = 2.5m
let threshold_up = 39.3m
.include ../../benches/measure/clearance.ctl
print clearance_up_mv clearance_down_mv
.endc
.end
