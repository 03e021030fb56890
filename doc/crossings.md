# Corner crossings

CI runs the four locked corners. Three crossings that the specification's ranges allow are run by hand with `make crossings` (configuration signoff/crossings/arnica_slew_crossings.toml): fast devices at 85 C and 4.5 V with low passives, and typical devices at 5 V and 27 C with the passives at either extreme. The figures below are from that run on 2026-12-22, on the schematic (leaf cells with estimated wire loads), without mismatch.

| Row | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
|---|---|---|---|---|
| settle rise (us) | 0.76 | 0.85 | 0.71 | at most 1.5 |
| settle fall (us) | 0.65 | 0.83 | 0.60 | at most 1.5 |
| phase margin, full load (deg) | 56.7 | 70.7 | 58.9 | at least 50 |
| phase margin, 10 pF alone (deg) | 76.6 | 89.8 | 77.5 | at least 50 |
| step charge (pC) | 158 | 193 | 156 | at most 330 |
| track, full load (mV) | 2.16 | 1.48 | 1.47 | at most 5 |
| track, 10 pF alone (mV) | 2.15 | 1.46 | 1.47 | at most 5 |
| start-up (us) | 2.49 | 2.50 | 2.52 | at most 5 |
| dead-zone ratio, worst of six | 0.994 to 1.008 | 1.004 to 1.007 | 1.004 to 1.007 | 0.8 to 1.2 |
| boost current at rest, worst of three inputs (uA) | 0.048 | 0.0014 | 0.0014 | at most 10 |

Every block works and every row holds at these crossings. The lowest full-load phase margin of all seven conditions is at ff_hot_low, where gm is high and the load's series resistor is at its low end.
