* deadzone: detector thresholds against 2*deltaI/gm at common modes of 0.5, 1.5 and 2.5 V
.include lower.inc
.subckt half_detector vdd vss inp fb vbp vbn en en_n pull_up_n pull_down
xdetector vdd vss inp fb vbp en_n pull_up_n pull_down detector
.ends
.include body/deadzone.inc
.end
