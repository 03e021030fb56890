# The first model settled the 2 V step 20 to 30% late

The first cut of model/arnica_slew.va took the amplifier pair as a tanh law fed by a fixed tail, the boost as a static curve fitted to the dead-zone sweep, and its slew as the mean of the two edges. Against the extracted leaves at tt it settled the rising step in 0.910 us (transistors 0.758 us) and the falling one in 0.906 us (transistors 0.697 us), 30% off. This was the model bench at tt through `signoff sim`, 2026-12-23.

## Cause

Four things the first cut left out, each seen on the transistors' own waveforms:

- The slew deck read its figure across the kick at the start of each edge, so it read 3.7 and 4.0 V/us where the clean ramps are 3.75 and 4.76 V/us.
- On a rise each pair's common source follows fb upward, and charging its well and the inp side's gate takes current from its tail. In the amplifier this cuts the Miller slew by a fifth. In the detector it cuts the pull-up boost from its static 534 uA to about 270 uA while out moves.
- The 2 V input edge lifts the amplifier's common source by about 0.47 V through the inp side's gate. That charge runs out through the fb side and the mirror, the second-stage gate dips to 0.71 V, and out gains about 0.25 V in the first 60 ns.
- A tanh pair gives up its steering too early: it leaves a tenth unsteered where a square-law pair is fully steered.

## Fix

The slew deck reads each edge between levels that its kick does not reach. Both pairs' common sources are nodes of the model, fed by their tails and loaded by their wells and gates, and each pair conducts above the lower input by a square law and steers by one. The detector's comparators are modelled as drawn, with K, I_det and gm taken from the boost's slope, its saturated current and its dead zone, so the drag and the edge's burst come out of the same node. Block decks give each capacitance: the two slews and the share of an edge that the common source follows for the amplifier, and two ramps of fb for the detector, one with inp moving alike and one with inp held.

Three other changes were tried and taken out: a first-order lag on each boost drive, a sharper knee on a fitted boost curve, and the comparator outputs as nodes with capacitances from the boost's turn-on delay. Each made one edge worse at some corner. The last brought the ff_cold rise within 8.4% but put the fall 12 to 16% off at tt, ss_hot and ff_cold.

The model now settles within 3.7% of the transistors at tt, ss_cold and ss_hot and within 11.5% at ff_cold (model run, `signoff sim signoff/arnica_slew.toml model` at the four corners, 2026-12-23). At ff_cold its pull-up spikes on the rising edge about 30 ns before the transistors' does and twice as high, and it settles 0.08 us late.
