* deadzone: detector thresholds against 2*deltaI/gm at common modes of vdd - 2.5, 1.5 and 0.5 V, upper half
.include ../upper.inc
.subckt half_detector vdd vss inp fb vbp vbn en en_n pull_up_n pull_down
xdetector vdd vss inp fb vbn en en_n pull_up_n pull_down detector_upper
.ends
.include ../body/deadzone.inc
.end
