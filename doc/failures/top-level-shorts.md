# Top-level wires on each other's tracks

When the boost moved to the foot of the left column, LVS of the drawn buffer found vdd shorted to vss and to vss_boost, and after the first fix vbp merged with out.

## Cause

The vdd feed to the detector still ran on metal3 at the height of the detector's rail, which now crossed the boost and its 3 um vss_boost wire on the same layer. The vbp riser to the detector kept its old column at x = 155 um, which the moved out wire took too, both on metal4.

## Fix

The vdd feed runs under the boost at y = 0 and rises to the detector's rail on metal4, and the vbp riser moved to x = 158 um. DRC could not see either fault, since both were shorts of legal metal. LVS of the drawn buffer (signoff/arnica_slew_drawn.toml) is the check that found them.
