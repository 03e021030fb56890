* track measurement on a run that ends before the last sample time
* expect: fails
vinp inp 0 1.0
vout out 0 1.0
.control
tran 5n 20u
.include ../../benches/measure/track.ctl
print worst_mv edges
.endc
.end
