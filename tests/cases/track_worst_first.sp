* track measurement: +3 mV then -4 mV at two sample times, and a 20 mV spike between samples that must not count
* expect: worst_mv 4.0 0.01
* expect: edges 13 0
vinp inp 0 1.0
vout out 0 pwl(0 1.0005 3.4u 1.0005 3.45u 1.02 3.46u 1.003 5.5u 1.003 5.51u 0.996 7.5u 0.996 7.51u 1.0005 28u 1.0005)
.control
tran 5n 28u
.include ../../benches/measure/track.ctl
print worst_mv edges
.endc
.end
