# The rise at ss_hot past the 1.0 us stretch

## What failed

With the 20/2 detector pair, the clamps and the 7.5/6 mirrors, the 0.5 to 2.5 V rise at ss_hot settles in 1.074 us on the extracted leaves, past the specification's 1.0 us stretch (1.5 us limit met), where it took 0.991 us before (`signoff sim signoff/arnica_slew.toml settle supply charge_share`, 2026-12-23). Every other corner and the fall stay within 1.0 us.

## Cause

The last 200 mV take about 0.5 us: the pull-up boost tapers from 330 uA to nothing between 0.5 and 1.0 us after the edge while the second-stage gate sits 35 mV above rest, so the stage fights the boost and the output approaches from below at the boost loop's pace. The pair sets it, not the mirrors or the clamps. On the extracted leaves at ss_hot, each run with `settle --corner ss_hot --samples 0` on a copy with the named change:

| Pair | Mirrors | Rise |
|---|---|---|
| 80/8 | 15/12 | 0.996 us |
| 20/2 | 15/12 | 1.091 us |
| 20/2 | 11.25/9 | 1.076 us |
| 20/2 | 7.5/6 | 1.074 us |

With the detector's schematic in place of its extraction the rise is 1.065 us, so the layout is not the cause either.

## Where it stands

The 20/2 pair is kept for the tap's rejection (tap-ripple-through-the-pair.md). The stretch row is missed at ss_hot alone; it gates nothing, and the datasheet says so. The plan's remedy for this corner, a faster linear loop at ss_hot or a later hand-over, was not tried.
