* detector threshold measurement with no pull-down replica
* expect: fails
.subckt side out ref diff delta=0 cubic=0
bcurrent 0 out i = {delta} - 50u * v(diff) - {cubic} * v(diff) * v(diff) * v(diff)
rload out ref 10k
.ends

vdiff diff 0 0
vref_up ref_up 0 4

xup_0p5 up_0p5 ref_up diff side delta=1u
xdown_0p5 down_0p5 0 diff side delta=-1.5u
xup_1p5 up_1p5 ref_up diff side delta=2u cubic=4.28669e-3
xdown_1p5 down_1p5 0 diff side delta=-3u
xup_2p5 up_2p5 ref_up diff side delta=2.5u
xdown_2p5 down_2p5 0 diff side delta=-2u cubic=4.28669e-3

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
