# Detector's gate vias under the top level's port stacks

Found by Magic's DRC of the drawn top (`make build/gds/arnica_slew.gds`, build/gds/arnica_slew.log) on 2026-12-23, after the detector's pair was redrawn at 5/2. Two places, at the detector's inp and fb ports, failed "This layer can't abut or partially overlap between subcells". The detector alone was clean.

## Cause

The 2 um gate pads leave no room for metal2 over the pair, so inp and fb now rise in metal3 and drop to their metal2 ports through a via2. That via2 sat at the centre of the port label, where layout/arnica_slew.tcl stacks its own via2 and via3 down onto the port. Magic refuses a contact in a cell that partly overlaps a contact in its parent. A first try also left the via2 without metal3 beyond it on the sides (met3.4).

## Fix

The via2 sits 1.5 um below the label's centre, on metal2 that runs 2.4 um down from the top edge, and its metal3 ends 0.3 um above the via's centre, so nothing of the detector's lies under the top level's stack. The top level is unchanged.
