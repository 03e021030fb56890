# Upper half: the fall overshoots at tt with low passives

## What failed

At the corner crossing tt_passives_low (typical devices, 5.0 V, 27 C, low resistors and capacitors), the upper half's falling step overshoots its final level by 25.0 mV against the overshoot row's 20 mV. It settles in 0.665 us all the same. At the five locked corners the fall overshoots by 3.7 to 11.4 mV, and at tt by 5.1 mV. The run was `make crossings` (signoff/crossings/arnica_slew_upper_crossings.toml) on the schematic, 2026-12-24. The crossings gate nothing in CI, so the miss stands in signoff/pending.

## Cause, as far as it is known

The settle deck, made to write its waveforms, shows the second-stage gate 0.2 to 0.4 V past its off level (4.01 V) through the slew. It comes back only after the pull-down boost has let go, at 6.44 to 6.49 us, so the class-A sink carries out past its level. This is the lower half's rising-edge mechanism (second-stage-gate-on-the-rise.md) in the other direction. Why low passives make 25 mV of tt's 5.1 mV was not found. A plain ngspice run of the same deck without signoff's initialisation file read 8.5 mV, so the figure also depends on the simulator's settings.

## Fix

None yet. The cure of the lower half's gate excursion, which is still open, should serve both halves.
