* detector threshold measurement on behavioural outputs with known thresholds
* Each output takes delta - gm/2 * diff (gm = 100 uS) from a current source into 10 kOhm
* to its replica; a cubic term moves the 1p5 pull-up and 2p5 pull-down crossings to 36 mV.
* expect: half_up_0p5_mv 20.0 0.2
* expect: half_down_0p5_mv 30.0 0.2
* expect: half_up_1p5_mv 36.0 0.2
* expect: half_down_1p5_mv 60.0 0.2
* expect: half_up_2p5_mv 50.0 0.2
* expect: half_down_2p5_mv 36.0 0.2
* expect: ratio_up 1.0 0.005
* expect: ratio_down 0.9 0.005
.subckt side out ref diff delta=0 cubic=0
bcurrent 0 out i = {delta} - 50u * v(diff) - {cubic} * v(diff) * v(diff) * v(diff)
rload out ref 10k
.ends

vdiff diff 0 0
vref_up ref_up 0 4
vref_down ref_down 0 0.7

xup_0p5 up_0p5 ref_up diff side delta=1u
xdown_0p5 down_0p5 ref_down diff side delta=-1.5u
xup_1p5 up_1p5 ref_up diff side delta=2u cubic=4.28669e-3
xdown_1p5 down_1p5 ref_down diff side delta=-3u
xup_2p5 up_2p5 ref_up diff side delta=2.5u
xdown_2p5 down_2p5 ref_down diff side delta=-2u cubic=4.28669e-3

rhold_up_0p5 up_0p5 hold_up_0p5 1e12
vhold_up_0p5 hold_up_0p5 0 0
rhold_down_0p5 down_0p5 hold_down_0p5 1e12
vhold_down_0p5 hold_down_0p5 0 0
rhold_up_1p5 up_1p5 hold_up_1p5 1e12
vhold_up_1p5 hold_up_1p5 0 0
rhold_down_1p5 down_1p5 hold_down_1p5 1e12
vhold_down_1p5 hold_down_1p5 0 0
rhold_up_2p5 up_2p5 hold_up_2p5 1e12
vhold_up_2p5 hold_up_2p5 0 0
rhold_down_2p5 down_2p5 hold_down_2p5 1e12
vhold_down_2p5 hold_down_2p5 0 0

.control
.include ../../benches/measure/detector_threshold.ctl
print ratio_up ratio_down
.endc
.end
