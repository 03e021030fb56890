# Second-stage gate below its off level on the rise

## What failed

The settle bench's second_stage_gate row asks that the second-stage gate's lowest level on either 2 V step stay at or above the stage's off level, the gate voltage at which its current falls to a tenth of rest (the settle deck sweeps its own copy of the amplifier for it, at the corner). On the rise the gate misses it at every corner. Before the boost's start was cut it fell 188 to 343 mV below the level on the schematic (`signoff sim signoff/arnica_slew.toml settle --schematic --samples 0`, 2026-12-23); the fall stays clear at every corner.

## Cause

For the first tens of nanoseconds after the edge the class-A pull-up alone carries the load. The first stage slews the gate down at I_tail/Cc, about 5 mV/ns, while out, behind 200 Ohm and 100 pF, barely moves; with the boost at 20 uA only after 55 to 70 ns the gate reaches the stage's off level about 40 ns after the edge, and it is recovered through Cc once the boost has lifted out past the integrator.

## Attempts

| Attempt | Run | Gate's lowest minus off level, worst corner | Other effect |
|---|---|---|---|
| Clamps on the comparator outputs (boost start 24 to 44 ns rise, 35 to 60 ns fall, schematic) | settle, schematic, five corners | -275 mV (ss_cold); tt -204 mV | none on the other rows |
| 400 um2 more decoupling on vbp, against the bias line's bump during the slew | settle at ff_hot, schematic | -148 mV at ff_hot, unchanged | |
| An NMOS follower from a fixed 1.7 to 1.9 V onto the gate, as an anti-saturation clamp | settle at tt, schematic, hand-edited deck | -200 to -107 mV at tt | the rise slows from 0.741 to 0.810 us, since M5 then fights the pull-up |
| Clamps and the detector's mirrors at 7.5/6 (boost start 18 to 36 ns rise, extracted) | settle, extracted leaves, five corners | -213 mV (ss_cold); ff_hot -95 mV | the rise at ss_hot settles in 1.07 us |

## Where it stands

The row stays open in signoff/pending with its best figure. The gate's minimum now comes 50 to 70 ns after the edge, when the boost is already on: holding it needs the pull-up to run ahead of the integrator within about 25 ns of the edge, or a second stage whose off level sits lower.
