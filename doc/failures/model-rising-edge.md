# The first model settled the rising step 20% late

The first cut of model/arnica_slew.va took the pair as a tanh law fed by a fixed tail, the boost as a static curve, and its slew as the mean of the two edges. Against the extracted leaves at tt it settled the rising step in 0.910 us (transistors 0.758 us) and the falling one in 0.906 us (transistors 0.697 us), 30% off. This was the model bench run at tt through `signoff sim`, 2026-12-23.

## Cause

Three things the first cut left out, each seen on the transistors' own waveforms:

- The slew deck read its figure across the kick at the start of each edge, so it read 3.7 and 4.0 V/us where the clean ramps are 3.75 and 4.76 V/us.
- On a rise each pair's common source follows fb upward, and charging its well and the inp side's gate takes current from its tail. In the amplifier this cuts the Miller slew by a fifth. In the detector it cuts the pull-up boost from its static 534 uA to about 270 uA while out moves.
- The 2 V input edge lifts the amplifier's common source by about 0.47 V through the inp side's gate. That charge runs out through the fb side and the mirror, the second-stage gate dips to 0.71 V, and out gains about 0.25 V in the first 60 ns. The first cut had no such burst and stayed 70 to 90 ns behind for the whole rise.

## Fix

The slew deck now reads each edge between levels that its kick does not reach. The amplifier's common source is a node of the model, fed by the tail and loaded by its well and by both gates, and the pair conducts above the lower input by a square law. The fall's slew gives the tail, the two slews together give the capacitance that moves with a rise, and the share of the input edge that the common source follows splits that capacitance between the well and the gate. The detector's drag comes from a deck that ramps fb and out at 3.75 V/us. The pair's steering follows the square law, which is complete at sqrt(2) times its overdrive, where tanh still leaves a tenth unsteered.

Along the way, a first-order lag on each boost drive and a sharper knee on its saturation were also tried. Both made one edge worse at tt and were taken out.

With these changes the model settles within 13.9% at tt and within 8.6% at the other corners (model bench, extracted leaves, 2026-12-23). The project's own stretch goal of 5% is not met. The rise at tt stays 0.105 us late. One candidate is the detector's drag: its deck, with a fixed 0.8 V difference, reads 27.7 pF, while on the transistors' own step the pull-up loses about twice the current that this predicts. That cause was not isolated.
