# Corner crossings

CI runs the four locked corners. Three crossings that the specification's ranges allow are run by hand with `make crossings` (configuration signoff/crossings/arnica_slew_crossings.toml): fast devices at 85 C and 4.5 V with low passives, and typical devices at 5 V and 27 C with the passives at either extreme. The figures below are from that run on 2026-12-23, on the four extracted leaves joined by the top level's wire loads (the view of the models configuration), without mismatch.

| Row | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
|---|---|---|---|---|
| settle rise (us) | 1.11 | 0.90 | 1.02 | at most 1.5 |
| settle fall (us) | 0.66 | 0.82 | 0.60 | at most 1.5 |
| phase margin, full load (deg) | 56.3 | 70.1 | 58.5 | at least 50 |
| phase margin, 10 pF alone (deg) | 76.0 | 88.9 | 77.0 | at least 50 |
| step charge (pC) | 134 | 156 | 131 | at most 330 |
| track, full load (mV) | 2.14 | 1.47 | 1.45 | at most 5 |
| track, 10 pF alone (mV) | 2.13 | 1.45 | 1.45 | at most 5 |
| start-up (us) | 2.85 | 2.88 | 2.87 | at most 5 |
| dead-zone ratio, worst of six | 0.994 to 1.008 | 1.004 to 1.007 | 1.004 to 1.007 | 0.8 to 1.2 |
| boost current at rest, worst of three inputs (uA) | 0.050 | 0.0014 | 0.0014 | at most 10 |

Every block works and every row holds at these crossings. The rising step is the row with the least margin: on the schematic it settled in 0.76 us at ff_hot_low and 0.71 us at tt_passives_low (the run of 2026-12-22), and on the extracted leaves it takes 1.11 and 1.02 us. Both crossings have low passives, so a small Cc, like ff_cold, where the locked corners show the same loss (0.48 us on the schematic, 0.73 us extracted). The capacitance that the pairs' n-wells put on their tails is the likely cause (doc/failures/detector-tail-well.md), but it was not isolated at these crossings. The lowest full-load phase margin of all seven conditions is at ff_hot_low, where gm is high and the load's series resistor is at its low end.
