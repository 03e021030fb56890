# Rising step overshoots with the drawn detector

## What failed

With the extracted detector in place of its schematic, the settle bench's rising step at tt took 0.83 us instead of 0.70 us, with a 76 mV overshoot at the pin instead of 0.4 mV. At ff_cold the rise went from 0.47 to 0.76 us with a 139 mV overshoot. The falling step barely moved (0.70 to 0.71 us at tt), and the ss corners got faster (rise 0.80 to 0.58 us at ss_cold, 0.88 to 0.82 us at ss_hot), so the slowest rise over the four corners is 0.83 us against 0.88 us on the schematic. The slowest fall is 0.88 us in both. These figures come from `signoff sim` runs, on 2026-12-23, of a copy of the settle bench that also prints the overshoot. The layout figures take the extracted detector and boost, the schematic figures every cell as schematic. With the extracted boost alone the tt figures are 0.70 and 0.70 us, so the change is the detector's.

## Cause

The input pair sits in its own n-well on tail, and that well is about 2,260 um2 (the pair is 1,280 um2 of gate plus two dummies, ring and well margin). Magic extracts 310 fF from tail to vss, almost all of it well to substrate, plus 170 fF of coupling to other nets. The schematic had none of it.

On a rising step the tail follows fb upward at the output's slew, and the current that charges this capacitance comes out of M4's 24 uA before it reaches M6. At 3.7 V/us that is 1.8 uA, a large part of the 9 uA by which M9 outweighs M10 during the slew, so the pull-up boost carries about 20% less (0.28 instead of 0.36 mA at 3.3 us). The second-stage gate is dragged 321 mV instead of 224 mV below rest, and the output overshoots on arrival. On a falling step the tail follows inp instead, and the charge goes through M5 into d7, which feeds no comparator.

Scaling only the tail-to-vss capacitor of the extracted netlist showed how steep this is at tt:

| Tail to vss | Rise (us) | Overshoot (mV) |
|---|---|---|
| none (other parasitics kept) | 0.53 | 0.4 |
| 78 fF (x 0.25) | 0.73 | 14.6 |
| 155 fF (x 0.5) | 0.77 | 33.9 |
| 233 fF (x 0.75) | 0.80 | 54.9 |
| 310 fF (as drawn) | 0.83 | 76.3 |

## Fix

Not fixed. No layout of this pair brings the well near the capacitance that the schematic assumed. An interdigitated row with shared diffusion would save about 13% of the well. A real fix is a circuit change: a bootstrapped well, a larger tail current, or a boost with more margin at the end of the rise. Each one changes the plan, so it goes to design review first. Meanwhile the binding settle rows hold at every corner (0.83 us worst against 1.5 us), and the stretch row holds at tt.
