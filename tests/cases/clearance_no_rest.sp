* clearance measurement with no rest difference
* expect: fails
vdifference difference 0 0
vboost supply 0 5
vboost_return return 0 0
bup supply 0 i = 0.5m * max(v(difference) - 37.3m, 0)
bdown 0 return i = 0.5m * max(-51.7m - v(difference), 0)
.control
dc vdifference -150m 150m 1m
.include ../../benches/measure/clearance.ctl
print clearance_up_mv clearance_down_mv
.endc
.end
