* detector_deadzone: the detector's own thresholds against 2*deltaI/gm at common modes of 0.5, 1.5 and 2.5 V

* detector with vbp from a reference PMOS of the bias cell's size, fed 10 uA
.subckt fixture vdd en_n diff pull_up_n pull_down cm=1.5
iref vbp 0 10u
xreference vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=44 nf=11 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xdetector vdd 0 inp fb vbp en_n pull_up_n pull_down detector
binp inp_source 0 v = {cm} + v(diff) / 2
bfb fb_source 0 v = {cm} - v(diff) / 2
rinp inp_source inp 5k
rfb fb_source fb 5k
.ends

vdd vdd 0 {vdd}
ven_n en_n 0 0
vdiff diff 0 0

* Replicas of the output diodes MDP and MDN, each fed 20 nA: an output below
* (pull_up_n) or above (pull_down) its replica's voltage carries more than 20 nA,
* which in the buffer is the 1 uA boost current of the deadzone bench.
iup ref_up 0 20n
xreplica_up ref_up ref_up vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
idown vdd ref_down 20n
xreplica_down ref_down ref_down 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=1 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* the hold paths stay open (1 TOhm) until the hold sweep
xfixture_0p5 vdd en_n diff up_0p5 down_0p5 fixture cm=0.5
rhold_up_0p5 up_0p5 hold_up_0p5 1e12
vhold_up_0p5 hold_up_0p5 0 0
rhold_down_0p5 down_0p5 hold_down_0p5 1e12
vhold_down_0p5 hold_down_0p5 0 0

xfixture_1p5 vdd en_n diff up_1p5 down_1p5 fixture cm=1.5
rhold_up_1p5 up_1p5 hold_up_1p5 1e12
vhold_up_1p5 hold_up_1p5 0 0
rhold_down_1p5 down_1p5 hold_down_1p5 1e12
vhold_down_1p5 hold_down_1p5 0 0

xfixture_2p5 vdd en_n diff up_2p5 down_2p5 fixture cm=2.5
rhold_up_2p5 up_2p5 hold_up_2p5 1e12
vhold_up_2p5 hold_up_2p5 0 0
rhold_down_2p5 down_2p5 hold_down_2p5 1e12
vhold_down_2p5 hold_down_2p5 0 0

.control
.include measure/detector_threshold.ctl
.endc
.end
