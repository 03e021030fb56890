# Corner crossings

CI signs off arnica-slew at the five locked corners: tt, ss_cold, ss_hot, ff_cold and ff_hot. The specification's ranges of process, supply, temperature and passives also allow the four crossings below, which CI does not run. They are run by hand with `make crossings` (configuration signoff/crossings/arnica_slew_crossings.toml). Its rows are there to read and gate nothing.

The lower half's figures below were made before the detector pair went to 20/2, its mirrors to 7.5/6 and the clamps were added to the boost cell, and were not rerun on the current design. The upper half's crossings, at the end, were run on its current schematic.

| Crossing | Process | Supply | Temperature | Passives (R and C) |
|---|---|---|---|---|
| sf_cold | sf: fast NMOS, slow PMOS (see below) | 4.5 V | -40 C | high |
| fs_hot | fs: slow NMOS, fast PMOS (see below) | 5.5 V | 85 C | low |
| tt_passives_high | typical | 5.0 V | 27 C | high |
| tt_passives_low | typical | 5.0 V | 27 C | low |

The kit's models make sf the corner with the faster NMOS and the slower PMOS. One g5v0d10v5 device of each type, 10 um by 1 um at 27 C, was biased with 1.5 V from gate to source and 2.5 V across the channel. The NMOS carries 316 uA at sf, 263 uA at tt and 214 uA at fs. The PMOS carries 40, 58 and 79 uA. These currents come from operating points in ngspice on the kit's continuous models, and the kit's discrete library agrees within 8%. They are single devices, not the leaves (2026-12-23). So the crossings that ran pair the fast NMOS and slow PMOS with -40 C and 4.5 V, and the slow NMOS and fast PMOS with 85 C and 5.5 V. The opposite pairings were not run.

## Run of 2026-12-23

Every figure below comes from one run on 2026-12-23, `signoff sim signoff/crossings/arnica_slew_crossings.toml settle loop charge track track_pin startup deadzone rest offset -j 2`, which runs the bench list of `make crossings` and took 16.5 minutes on two cores. It simulates the extracted leaves: the four leaf cells extracted from their layouts by Magic (capacitance only, each matching its schematic in the same run's LVS), joined by the top level's wire loads in spice/arnica_slew.spice. That is the view of the models configuration. The error and clearance rows run with 30 mismatch samples at sf_cold and fs_hot only. Every other row runs without mismatch.

The column "Locked five, worst" gives the worst value over the five locked corners for comparison. It comes from `signoff sim signoff/arnica_slew.toml ...`, a run of the same benches on the same extracted leaves, 2026-12-23. Limits are the specification's. Rows marked "own" are the project's rows, not the specification's, with the project's bound.

| Row | sf_cold | fs_hot | tt_passives_high | tt_passives_low | Locked five, worst | Limit |
|---|---|---|---|---|---|---|
| settle rise (us) | 0.901 | 0.702 | 0.950 | 0.719 | 0.991 (ss_hot) | at most 1.5 (stretch 1.0) |
| settle fall (us) | 0.783 | 0.624 | 0.814 | 0.594 | 0.864 (ss_hot) | at most 1.5 (stretch 1.0) |
| phase margin, full load (deg) | 74.4 | 57.1 | 70.8 | 59.4 | 57.0 (ff_hot) | at least 50 |
| phase margin, 10 pF alone (deg) | 92.5 | 77.3 | 90.2 | 78.5 | 77.4 (ff_hot) | at least 50 |
| step charge (pC) | 164 | 145 | 177 | 135 | 168 (ss_hot) | at most 330 |
| track, full load (mV) | 1.19 | 2.37 | 1.47 | 1.45 | 2.13 (ff_hot) | at most 5 |
| track, 10 pF alone (mV) | 1.18 | 2.37 | 1.45 | 1.45 | 2.13 (ff_hot) | own: at most 5 |
| start-up (us) | 2.56 | 1.87 | 2.42 | 2.28 | 2.53 (ss_hot) | at most 5 |
| dead-zone ratio, six values | 1.004 to 1.008 | 1.001 to 1.005 | 1.003 to 1.007 | 1.003 to 1.007 | 0.994 to 1.008 | 0.8 to 1.2 |
| boost current at rest, no mismatch, worst of 0.5, 1.5, 2.5 V (nA) | 0.20 | 10.7 | 1.41 | 1.41 | 50.7 (ff_hot) | at most 10,000 (10 uA) |
| error at 0.5 V, mean -3 / +3 sigma of 30 samples (mV) | -3.75 / +1.95 | -4.83 / +0.63 | not run | not run | -4.58 / +2.15 | -8 to 8 (stretch -5 to 5) |
| error at 1.5 V, same (mV) | -3.70 / +2.00 | -3.92 / +1.50 | not run | not run | -4.25 / +2.20 | -8 to 8 (stretch -5 to 5) |
| error at 2.5 V, same (mV) | -3.68 / +2.01 | -3.88 / +1.52 | not run | not run | -4.21 / +2.22 | -8 to 8 (stretch -5 to 5) |
| clearance up at 0.5, 1.5, 2.5 V, mean - 3 sigma (mV) | 44.3, 48.0, 52.0 | 41.0, 44.7, 47.6 | not run | not run | 34.2, 38.0, 41.4 (ff_cold) | own: at least 0 |
| clearance down at 0.5, 1.5, 2.5 V, mean - 3 sigma (mV) | 46.7, 42.8, 38.1 | 60.6, 55.2, 50.7 | not run | not run | 46.5, 42.5, 38.6 (ff_cold) | own: at least 0 |
| overshoot, rising edge (mV) | 0.39 | 1.71 | 0.84 | 7.13 | 6.55 (ff_hot) | own: at most 20 |
| overshoot, falling edge (mV) | 0.28 | 1.81 | 0.72 | 1.90 | 1.91 (tt) | own: at most 20 |
| second-stage gate at rest (V) | 0.891 | 0.920 | 0.900 | 0.900 | 0.804 to 1.000 | no row |
| second-stage gate on the rise, lowest / highest from rest (mV) | -440 / +66 | -347 / +75 | -395 / +76 | -406 / +68 | -449 / +86 | no row |
| second-stage gate on the fall, lowest / highest from rest (mV) | -75 / +284 | -75 / +264 | -77 / +299 | -67 / +254 | -83 / +306 | no row |
| supply current at rest, 0.5 V, before the charge bench's step (uA) | 262 | 272 | 266 | 266 | 266 (quiescent row, tt) | quiescent at most 500, at tt only |

Every row of the configuration holds at all four crossings. The least margin is the full-load phase margin at fs_hot, 57.1 degrees against 50. That matches the locked corners' worst, 57.0 degrees at ff_hot. tt_passives_low is next at 59.4 degrees, and all three have low passives, so Cc and Rz are at their small end.

Six figures at the crossings are worse than anywhere at the locked corners. None of them is near its limit:

- step charge, 177 pC at tt_passives_high against 168 pC;
- start-up, 2.56 us at sf_cold against 2.53 us;
- track, 2.37 mV at fs_hot against 2.13 mV;
- error at 0.5 V, -4.83 mV at fs_hot against -4.58 mV;
- downward clearance, 38.1 mV at sf_cold and 2.5 V against 38.6 mV;
- rising overshoot, 7.13 mV at tt_passives_low against 6.55 mV.

The specification's stretch rows are not rows of this configuration, but two figures come close to them. The slowest rise, 0.950 us at tt_passives_high where Cc is large, is 0.05 us inside the 1.0 us stretch. The error at fs_hot and 0.5 V is 0.17 mV inside the 5 mV stretch.

The rising edge at tt_passives_low overshoots by 7.13 mV, more than the 5 mV settling band, and so does ff_hot's at 6.55 mV. Those steps therefore do not settle on their first approach, which is the aim of the overshoot row, although the row's 20 mV holds. Their settling times are read where the output comes back into the band after the peak. That is the cliff described in the note "Settling time jumped when the amplifier was resized for offset" (doc/failures).

fs_hot carries the largest static error. Without mismatch, the rest bench reads -2.37 mV at 0.5 V and -1.47 mV at 1.5 V. The mismatch samples' mean at 0.5 V is -2.10 mV, against about -1.2 mV at the other two taps and -0.8 to -0.9 mV at sf_cold. The track rows' worst figure there, 2.37 mV, is this static error at the bottom tap, not a settling residue. Why the bottom tap's error grows at fs_hot was not isolated.

On every rising edge the second-stage gate dips 347 to 440 mV below rest, to 0.45 V at sf_cold. That is the dip held open as second_stage_gate_rise in signoff/pending, and it recurs at each crossing. tt_passives_high and tt_passives_low give identical figures at rest (dead zone, boost current, supply current). This is expected, because the cells' only passives are Rz and Cc, which carry no current at rest, and the load is ideal.

Not run at the crossings:

- the two process crossings with the opposite pairings of supply and temperature (fast NMOS and slow PMOS hot at 5.5 V, slow NMOS and fast PMOS cold at 4.5 V);
- a flat extraction of the whole drawn buffer;
- the Verilog-A model against the transistors;
- the quiescent row;
- mismatch at tt_passives_high and tt_passives_low;
- mismatch on the settle and boost-at-rest rows;
- the stretch rows as rows.

## Upper half, run of 2026-12-24

The upper half's configuration has its own crossings file, signoff/crossings/arnica_slew_upper_crossings.toml, which takes every bench and row of signoff/arnica_slew_upper.toml and adds the same four crossings. Every figure below comes from one run of its command in `make crossings`, run alone on 2026-12-24: `signoff sim signoff/crossings/arnica_slew_upper_crossings.toml settle loop charge track track_pin startup deadzone rest offset quiescent supply --corner sf_cold,fs_hot,tt_passives_high,tt_passives_low`. It simulates the schematic, as the upper half's configuration does, and took 111 s on eight cores. The error, clearance and boost rows ran with their mismatch samples at all four crossings. Taps are named by their depth below vdd. The column "Locked five, worst" comes from the upper run of the datasheet.

| Row | sf_cold | fs_hot | tt_passives_high | tt_passives_low | Locked five, worst | Bound |
|---|---|---|---|---|---|---|
| settle rise (us) | 0.733 | 0.885 | 0.796 | 0.831 | 0.901 (ff_hot) | at most 1.5 (stretch 1.0) |
| settle fall (us) | 0.569 | 0.697 | 0.596 | 0.665 | 0.714 (ff_hot) | at most 1.5 (stretch 1.0) |
| overshoot, rising edge (mV) | 4.74 | 5.41 | 4.24 | 5.95 | 6.46 (ff_cold) | at most 20 |
| overshoot, falling edge (mV) | 4.07 | 6.42 | 4.00 | **25.0** | 11.41 (ff_cold) | at most 20 |
| phase margin, full load, lowest of three taps (deg) | 88.7 | 78.7 | 87.5 | 79.3 | 78.4 (ff_hot) | at least 50 |
| phase margin, 10 pF alone (deg) | 109.5 | 106.9 | 112.6 | 104.7 | 101.9 (ff_cold) | at least 50 |
| step charge (pC) | 243 | 247 | 245 | 242 | 251 (ff_cold) | at most 330 |
| error, mean plus and minus 3 sigma, three taps (mV) | -2.14 to 3.04 | -2.27 to 3.51 | -2.19 to 3.24 | -2.19 to 3.24 | -2.21 to 3.52 | within 8 (stretch 5) |
| clearance up / down, least (mV) | 30.3 / 30.8 | 44.9 / 40.2 | 40.3 / 37.3 | 40.3 / 37.3 | 29.6 / 26.8 (ff_cold) | above 0 |
| boost at rest, 20 samples (uA) | 0.024 | 0.040 | 0.024 | 0.024 | 0.084 (ff_hot) | at most 10 |
| dead-zone ratio | 1.007 to 1.011 | 1.002 to 1.008 | 1.006 to 1.009 | 1.006 to 1.009 | 1.004 to 1.011 | 0.8 to 1.2 |
| track, full load / 10 pF alone (mV) | 0.37 / 0.37 | 0.67 / 0.67 | 0.50 / 0.50 | 0.49 / 0.50 | 0.64 / 0.64 (ff_hot) | at most 5 |
| start-up (us) | 1.63 | 1.83 | 1.81 | 1.74 | 2.03 (ss_hot) | at most 5 |
| boost start, rise / fall (ns) | 24.7 / 19.8 | 32.3 / 24.4 | 29.5 / 23.0 | 29.6 / 23.0 | 35.9 / 27.4 (ss_hot) | at most 40 |
| rejection at 100 kHz, lowest tap (dB) | 70.4 | **70.0** | 75.5 | 76.0 | 72.3 (ff_hot) | at least 70 |
| rejection at 1 MHz, lowest tap (dB) | 50.5 | 47.8 | 49.6 | 49.9 | 47.2 (ss_hot) | at least 45 |
| supply current at rest (uA) | 251 to 254 | 260 to 268 | 256 to 261 | 256 to 261 | 256 to 261 (tt) | at most 500, at tt only |

One row misses at a crossing: the falling edge at tt_passives_low overshoots by 25.0 mV against 20. It settles all the same, in 0.665 us. The same deck, writing its waveforms, shows the mechanism of the lower half's rise: through the slew the second-stage gate stands 0.2 to 0.4 V past its off level (4.01 V), and it comes back only after the pull-down boost has let go, at 6.44 to 6.49 us, so the class-A sink carries out 25 mV past its level. Why the low passives make 25 mV of the 5.1 mV at tt was not found. A plain ngspice run of the same deck without signoff's initialisation file read 8.5 mV there, so the figure is sensitive to the simulator's settings as well; the run that counts is signoff's. The rejection at 100 kHz is 70.0 dB at fs_hot and 70.4 dB at sf_cold, both on the 70 dB line. That figure rests on a balance of the amplifier's gate-node capacitances, which both crossings move. Both are listed in signoff/pending under the upper half's own key, and the overshoot has its note (doc/failures/upper-fall-overshoot-low-passives.md).

Not run at the crossings: the opposite pairings of supply and temperature, as for the lower half, and any extracted view, since the upper half is not drawn.
