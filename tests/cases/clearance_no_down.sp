* clearance measurement: the pull-down device never reaches 1 uA within the sweep
* expect: fails
vdifference difference 0 0
vboost supply 0 5
vboost_return return 0 0
bup supply 0 i = 0.5m * max(v(difference) - 37.3m, 0)
bdown 0 return i = 0.5m * max(-160m - v(difference), 0)
.control
dc vdifference -150m 150m 1m
let rest_difference = 2.5m
.include ../../benches/measure/clearance.ctl
print clearance_up_mv clearance_down_mv
.endc
.end
