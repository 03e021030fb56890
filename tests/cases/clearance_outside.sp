* clearance measurement: rest difference of +45 mV, beyond the pull-up threshold at +39.3 mV
* expect: clearance_up_mv -5.7 0.01
* expect: clearance_down_mv 98.7 0.01
vdifference difference 0 0
vboost supply 0 5
vboost_return return 0 0
bup supply 0 i = 0.5m * max(v(difference) - 37.3m, 0)
bdown 0 return i = 0.5m * max(-51.7m - v(difference), 0)
.control
dc vdifference -150m 150m 1m
let rest_difference = 45m
.include ../../benches/measure/clearance.ctl
print clearance_up_mv clearance_down_mv
.endc
.end
