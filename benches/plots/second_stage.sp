* second_stage: the gate level below which the amplifier's second stage is off
* M5 as drawn (200/1 in 20 fingers) with its drain at the supply, where it leaks most;
* off is taken as 1% of its 168 uA rest current.
vdrain drain 0 {vdd}
vgate gate 0 0
xm5 drain gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=200 nf=20 ad=2.9 as=3.19 pd=40.58 ps=44.64

.control
dc vgate 0.2 1.2 2m
let current = -i(vdrain)
meas dc off_v when current=1.68u rise=1
meas dc rest_v when current=168u rise=1
print off_v rest_v
.endc
.end
