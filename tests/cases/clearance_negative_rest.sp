* clearance measurement: thresholds at +39.3 and -53.7 mV, rest difference -4 mV
* expect: clearance_up_mv 43.3 0.01
* expect: clearance_down_mv 49.7 0.01
vdifference difference 0 0
vboost supply 0 5
vboost_return return 0 0
bup supply 0 i = 0.5m * max(v(difference) - 37.3m, 0)
bdown 0 return i = 0.5m * max(-51.7m - v(difference), 0)
.control
dc vdifference -150m 150m 1m
let rest_difference = -4m
.include ../../benches/measure/clearance.ctl
print clearance_up_mv clearance_down_mv
.endc
.end
