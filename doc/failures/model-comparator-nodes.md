# The comparator outputs as nodes did not bring the small steps within 15%

In this attempt the model's two comparator outputs, the boost gates pull_up_n and pull_down, were nodes. The fb side's mirror current and the comparator's source meet there; the mirror side went linear at rest by a tanh knee, the excess charged the node's capacitance until the diode (MDP or MDN) conducted by a square law, and the boost was K times the diode's current. Each diode's threshold and beta came from its gate at the 20 and 60 uA points of the dead-zone sweep, each knee from the gate's rest voltage, and each capacitance from a turn-on deck: a small step of the input difference with fb and out held at 1.5 V, its delay to a boost of 20 uA, and the boost's final current over K as the charging excess. The same deck on the model then scaled each capacitance once by the transistors' delay over the model's.

## What failed

On small steps the transistors' boost turns on about 120 ns after the edge and the static comparators of the old model at once. At tt the old model settled the 1.5 to 1.75 V step back down in 0.349 us against 0.232 us, 50% off. With the nodes, the turn-on delay in the fixture matches (tt: 148 ns model, 149 ns transistors, pull-up), but the worst small step is still 22 to 49% off and the 2 V step gets worse at ff_cold and ff_hot, past the 15% of the settling row.

These runs had the pull-up's K near 56 (MDP 4.5 um), which was later set back to 50. All figures are `settle_error_pct` and `small_steps_error_pct` of the model bench, model against extracted leaves, from `signoff sim signoff/arnica_slew.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 3`, 2026-12-23 (attempt 1 at tt alone).

| Attempt | Change | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| before | static comparators, 2 V step only, K near 56 | 4.68 | 3.06 | 0.33 | 11.74 | 10.62 |
| 1 | nodes, capacitance from the charge alone, 0.15 V turn-on step | 11.35 / 21.58 | | | | |
| 2 | as 1, each capacitance scaled by the model's own delay | 11.41 / 21.58 | 7.45 / 22.77 | 9.02 / 11.84 | 17.90 / 38.21 | 19.57 / 48.93 |
| 3 | as 2, 0.1 V turn-on step (kept) | 10.29 / 22.22 | 6.98 / 15.95 | 7.71 / 35.82 | 17.30 / 38.21 | 18.61 / 48.93 |

Each cell is settle_error_pct / small_steps_error_pct in percent. Attempt 3 is kept: it settles the 2 V step closer than attempt 2 at every corner and misses the small steps by as much. Its capacitances are 0.56 to 0.68 pF on pull_up_n and 0.68 to 0.93 pF on pull_down over the five corners.

| Step, attempt 3 | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1.5 to 1.75 V, up | 8.29 | 15.95 | 35.82 | 17.72 | 3.72 |
| 1.75 to 1.5 V, back | 22.22 | 8.96 | 9.06 | 27.48 | 34.51 |
| 1.5 to 1.58 V, up | 13.18 | 11.02 | 11.66 | 38.21 | 48.93 |
| 1.58 to 1.5 V, back | 13.87 | 6.00 | 11.84 | 16.89 | 43.76 |

## Cause

The delay itself is right; what differs is the closed loop around it. On the 1.75 to 1.5 V fall at tt the model's out drops 57 mV in the first 20 ns where the transistors' drops 11 mV, so the error shrinks before pull_down has charged and the model's boost never turns on, while the transistors' peaks at 56 uA 150 ns after the edge. At ff_cold and ff_hot the transistors overshoot the 80 mV step by about 10 mV with the boost off (at most 0.4 uA at ff_hot), and settle in 0.43 us at ff_hot against the model's 0.22 us, so that step measures the loop's damping, which the model takes from the design values of gm2 and Rz, not the boost. On the 2 V rise at ff_hot the model leads the transistors up to 2.2 V and then closes the last 0.1 V more slowly: 0.55 us after the edge it is at 2.416 V with 104 uA of boost, the transistors at 2.470 V with 57 uA. Why its approach is slower is not yet known.

## Fix

Not found within three attempts. The nodes put the 2 V step past the settling row's 15% at ff_cold and ff_hot, which the static comparators meet, so they were taken out and the model keeps its static comparators. The model bench still prints both figures, and the small-step row model_small_steps stands in signoff/pending with the figures of the model as it is. The next step is the amplifier's first 20 ns after a small edge and the loop's damping at the ff corners, both outside the comparators.

The comparator nodes came back once the model's loop was taken from the corner. With the second stage, both mirrors, the pair's channel charge and the inputs' capacitance in place, the same nodes settle the 2 V step within 9.82% at every corner (doc/failures/model-loop-from-the-corner.md).
