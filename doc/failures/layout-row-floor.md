# Longer skewed row shorted the supplies

With M12 at 27 units (the planted fault that copies M10's size), the skewed row grew by 31.8 um downward, and extraction refused the layout: vdd was shorted to vbp, pull_up_n and pull_down.

## Cause

The row's top is aligned with the pair's, so a longer row reaches further down. The first script drew the supply rails and the row of diodes and switches at a fixed height under the mirrors, and the longer row ran into them.

## Fix

The rails, the output buses' jogs and the row of diodes and switches hang below whichever of the skewed row and the mirrors reaches lower. Both the design and the fault now pass DRC and LVS (`signoff run signoff/detector.toml --only drc,lvs`, the fault in a copy of the project).
