# Small devices placed half a micron off

The first run of layout/detector.tcl placed MDP, whose length is 1 um, 0.5 um right of where the script meant, and Magic's DRC found metal1 spacing errors between its drain strip and the wires drawn for it.

## Cause

Lengths and widths such as `l 1` or `w 5` reach the script as Tcl integers, and Tcl's `/` divides integers to an integer, so `$l / 2` gave 0 for l = 1 and `$w / 2` gave 2 for w = 5. The row's l = 8 and w = 2 hid the fault.

## Fix

The stack procedure stores w and l as doubles, and every other division by two in the script divides by 2.0.

layout/bias.tcl met the same fault first: with w = 5 its gate bar landed 0.5 um low, on the diffusion's edge and under the source strips, and LVS of the bias cell found vbn and vbp shorted to vss. It divides by 2.0 too.
