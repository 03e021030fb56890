* track measurement on a deck that has no node inp
* expect: fails
vout out 0 1.0
.control
tran 5n 28u
.include ../../benches/measure/track.ctl
print worst_mv edges
.endc
.end
