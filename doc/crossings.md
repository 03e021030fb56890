# Corner crossings

CI runs the four locked corners. Three crossings that the specification's ranges allow are run by hand with `make crossings` (configuration signoff/crossings/arnica_slew_crossings.toml): fast devices at 85 C and 4.5 V with low passives, and typical devices at 5 V and 27 C with the passives at either extreme. The figures below are from that run on 2026-12-22, on the schematic (leaf cells with estimated wire loads).

| Row | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
|---|---|---|---|---|
| settle rise (us) | 0.80 | 0.82 | 0.75 | at most 1.5 |
| settle fall (us) | 0.72 | 0.76 | 0.66 | at most 1.5 |
| phase margin, full load (deg) | 57.3 | 71.2 | 59.7 | at least 50 |
| phase margin, 10 pF alone (deg) | 78.6 | 91.5 | 79.7 | at least 50 |
| step charge (pC) | 148 | 177 | 146 | at most 330 |
| track, full load (mV) | 2.17 | 1.50 | 1.49 | at most 5 |
| track, 10 pF alone (mV) | 2.18 | 1.49 | 1.49 | at most 5 |
| start-up (us) | 2.45 | 2.27 | 2.34 | at most 5 |

Every block works and every row holds at these crossings. The lowest full-load phase margin of all seven conditions is at ff_hot_low, where gm is high and the load's series resistor is at its low end.

The dead-zone and rest benches have not been run at these crossings yet.
