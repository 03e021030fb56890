# The model's loop and its small steps

Once the detector pair's well moved to vdd, the model settled the 2 V step 15.27% off the extracted leaves at ff_cold, past the specification's 15%, and 18 to 50% off on the small steps. Its second-stage gate had no capacitance, gm2, Rz and Cc were design values, and its loop had never been compared with the transistors' loop.

Every figure in this note is the model bench, model against extracted leaves, from `signoff sim signoff/arnica_slew.toml model` at the five corners, 2026-12-23. The loop figures are the loop bench's own body (benches/loop.inc, input at 2.5 V) on the model and on the extracted leaves.

## Cause

Comparing the two loops element by element found five things missing from the model. The element figures below come from AC decks on the extracted leaves, with internal nodes driven or held through 1 F, run through ngspice with the model run's .spiceinit at ff_cold (the boost's turn-off at ff_hot), 2026-12-23. Those decks became the model bench's stage and input decks.

- The second stage: gm2 at rest, Rz, Cc, the gate's 0.5 pF to vss and 0.2 pF to out, and out's own 1.0 pF. The softplus knee of the second stage's law also cut its slope at rest by 13%, so gm2 as a parameter was not gm2 in the circuit.
- The first stage's mirror: its diode node has 1.57 pF on 50 to 75 uS, a pole near 5 to 7 MHz on the fb half of the signal.
- The pair's channel charge. With fb driven and the common source held, the fb device's drain takes 0.4 pF of capacitive current beside its transconductance, against it. That is a zero in the right half plane near 25 MHz, and it was most of the model's missing phase.
- The inputs' capacitance. The transistors couple 1.0 pF from fb into inp at 1 MHz, against 0.27 pF in the model's pair nodes. Through the 5 kOhm source that costs 6 to 10 degrees of margin.
- The comparator outputs. On a rise the transistors' pull-up boost stays on until out is within 10 to 15 mV of the tap, while pull_up_n slews back to its rail on a few uA, so the transistors approach on the boost. A static comparator hands over at the dead zone's edge, 60 mV early, and its linear approach then overshoots.

## Attempts

| Attempt | Change | Settling error, worst edge: tt / ss_cold / ss_hot / ff_cold / ff_hot | Small steps, worst | Loop margin, worst difference |
|---|---|---|---|---|
| before | static comparators, design gm2, Rz and Cc | 15.27% at ff_cold, the others under 10% | 18 to 50% | not compared |
| 1 | second stage, Cc, Rz, the mirror and the inputs from block decks; gm2 solved for at rest; each pair side in its own source-gate voltage | 6.48 / 5.06 / 4.07 / 9.06 / 24.68% | 20 to 48% | 4.8 to 5.9 deg |
| 2 | as 1, comparator outputs as nodes with the diodes' square law | tt gave no value / 3.60 / 3.06 / 7.95 / 4.69% | 11 to 44% | 4.8 to 5.9 deg |
| 3 | as 2, the pair's channel charge | 2.79 / 2.92 / 0.11 / 6.28 / 20.45% | 3.9 to 33.5% | 0.7 to 1.4 deg |
| 4 | as 3, the detector's fb-side diode as a node (kept) | 5.68 / 4.28 / 4.94 / 9.82 / 2.86% | 9.7 to 38.1% | 0.6 to 1.4 deg |
| 5 | as 4, the detector pair's channel charge | 6.04 / 4.57 / 6.08 / 10.28 / 3.68% | 12.1 to 39.9% | 0.5 to 1.3 deg |

Attempt 2 gave no value at tt: the loop deck's first operating point found no DC path at inp and fb, and ngspice's warning failed the bench. A 1 pS leak at each input fixed it. Attempt 3's ff_hot rise overshot 6.3 mV, past the 5 mV band, and was read where it came back. Attempt 5 took nothing off any step and was taken out.

## Fix

Attempt 4 is kept. Its loop is the transistors' within 2.1% on unity-gain frequency and 1.4 degrees on margin at every corner and load, and the 2 V step settles within 9.82% everywhere. The stretch of 5% is missed at tt (5.68%) and ff_cold (9.82%).

The small steps stay in signoff/pending at 38.05%, the 1.75 to 1.5 V fall at ff_cold. The waveforms agree closely there: the pull-down boost peaks at 50 uA after 0.14 us on the transistors and at 65 uA after 0.12 us on the model, and both outputs cross 1.5 V together. The transistors then undershoot by 6.4 mV and settle in 0.301 us, where they come back into the 5 mV band. The model undershoots by 2.9 mV and settles in 0.187 us. The 250 mV falls at tt (16.6%) and ss_hot (15.2%) miss the same way. A settling time read at a 5 mV band is this sensitive near the band, and the note on the settle bench's overshoot cliff describes the same effect on the transistors alone.
