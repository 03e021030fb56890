# The model after the clamps and the faster comparators

The boost cell now clamps each comparator output: a follower holds pull_up_n about 0.67 V below vdd and pull_down about 0.4 V above vss at rest, takes the comparator's excess of a few uA, and lets go once the comparator pulls. The detector pair is 20/2 and its mirrors 7.5/6. The model had neither clamp: its comparator outputs rested at their rails and swung the whole way to their diodes, so at tt and ff_cold its boost started late on the small steps and it missed them by 50%.

The model now has each clamp as an element on up_gate and down_gate: a square law in how far the node has come within the clamp's level of its rail, held below its limiter's current by a smooth minimum. A clamp deck on the extracted boost cell and the bias alone holds each gate by a swept source and reads the clamp's current with the gate at its rail (the limit) and the depths at which it passes a tenth and four tenths of that, through which `diode_law` gives the level and the law. At tt the pull-up clamp starts 0.79 V below vdd with 266 uA/V2 and a limit of 12.0 uA, the pull-down one 0.54 V above vss with 185 uA/V2 and 13.0 uA.

Every figure below is the model bench, model against extracted leaves, from `signoff sim signoff/arnica_slew.toml model --corner X --out runs/NAME` in the model's worktree, one corner or three at a time, 2026-12-23. Each cell is settle_error_pct / small_steps_error_pct in percent, and where the loop was off, loop frequency error and margin error.

| Attempt | Change | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| before | no clamps in the model | 12.16 / 49.94 | not run | not run | 13.79 / 50.19 | not run |
| 1 | the clamps as elements (ss_cold, ss_hot and ff_hot with the quiescent change below) | 12.18 / 7.49 | 10.09 / 9.98; loop 6.47%, 4.11 deg | 13.72 / 10.48; loop 4.17 deg | 13.83 / 37.00 | 13.43 / 41.95 |
| 2 | as 1, each diode's gate read against the mid-range fixture's own boost (kept) | 10.42 / 5.68 | 3.61 / 3.04 | 8.71 / 3.62 | 11.38 / 36.97 | 15.56 / 5.50 |
| 3 | as 2, both fb-side mirror diodes by a square law | 8.04 / 5.36 | not run | not run | 7.21 / 36.93 | 20.31 / 5.27 |
| 4 | as 3, each boost diode's knee through the boost at rest | 7.57 / 4.53 | not run | not run | 6.76 / 36.92 | 20.41 / 3.57 |

## Attempt 1: the model's boost on at rest at the slow corners

With the clamps in, the model's pull-up boost drew 6.0 to 7.9 uA at rest at ss_cold and ss_hot, where the transistors' draws 16 to 28 nA, and the loop missed both rows there (6.47% and 4.1 degrees). The pull-up diode's fitted threshold was 0.75 V at ss_cold and 0.34 V at ss_hot, inside the clamp's rest depth. The boost deck read each diode's gate voltage where the boost current passed 20 and 60 uA, but the current it read was the 2.5 V fixture's, left from the loop over the three common modes, and the gate the 1.5 V fixture's. While the gates rested at their rails that cost a few mV of threshold and nothing else. The deck now takes the current again from the mid-range fixture; the thresholds at ss_cold and ss_hot moved back above the clamps' rest depths and both loop rows hold.

## Attempt 3: the mirror diodes by a square law

On the 2 V fall at tt the model's second-stage gate dips 30 mV below its rest once the boost lets go, while the transistors' gate stays up, so the model approaches the final level 60 to 80 ns later. The transistors' fb-side mirror diodes cut off during the slew (the amplifier's d1 falls to 0.80 V, the detector's d8 to 0.73 V) and take time to charge back through threshold, where the model's linear nodes come back within their 7 to 22 ns lag. Each diode as a square law through its gate voltage at rest, with the measured conductance as its slope there, follows both nodes closely and brings tt and ff_cold within 8.1%, but the ff_hot fall goes from 15.56% to 20.31%. At ff_hot the transistors undershoot the 2 V fall by 10.5 mV below their own final level, leave the 5 mV band at 0.52 us and settle only at 0.706 us; the model undershoots by 4 mV, stays in the band and settles at 0.56 us. The transistors' second-stage gate stays 35 to 45 mV above its rest for 100 ns after the boost turns off, the model's does not, and why was not found. Taken out.

## Attempt 4: each boost diode's knee

The clamps hold each boost gate near conduction, so the diode's law below its threshold now matters. A softplus width for each diode through the boost at rest, found by bisection, took 0.5 points off tt and ff_cold, but at ff_hot the pull-down side's width fell to its 5 mV bound and the fall did not move. Taken out with attempt 3.

## Where it stands

Attempt 2 is kept. The loop holds at every corner and the small steps within 5.7% except one: at ff_cold the 1.5 to 1.58 V rise overshoots its final level by 5.0 mV on the transistors and 4.6 mV on the model, so the transistors settle when they come back into the 5 mV band (0.252 us) and the model when it first enters it (0.159 us). The two waveforms lie within 1 mV of each other throughout. The settling row misses at ff_hot (15.56%) on the undershoot described under attempt 3: the model settles the fall at 0.597 us against the transistors' 0.706 us. It stands in signoff/pending with the small steps. The final figures are the run of all five corners, `signoff sim signoff/arnica_slew.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 3`, identical to attempt 2's.

## Quiescent balance

At rest the pull-up clamp carries the excess of its comparator's source to vss and the pull-down clamp feeds its comparator's node from vdd, so the model's last element now takes off both sources in full with the pull-down clamp, 2 I_det + deltaI_up. With that, the model's elements drew 2.2 uA more than the whole quiescent deck at tt: its first stage draws its inp side from vdd beside the tail, half a tail more than the amplifier does, which the bias cell's 10.9 uA and the clamp cell's 2.4 uA no longer cover (per-cell supplies at tt on a scratch copy of the quiescent deck). The remainder was held at zero and the model drew 268.17 uA against 266.48 uA. It may now go below zero, and the model draws 266.00 uA at tt against 266.48 uA, 263.91 against 263.99 uA at ss_cold and 276.98 against 277.09 uA at ff_cold. At ss_hot and ff_hot it draws 1.3 and 1.6 uA less (258.06 against 259.33 uA, 258.27 against 259.86 uA). At tt the knee of the model's pull-down mirror, 0.4 V above vss, leaves about 0.5 uA of that comparator's current off the clamp; the rest of the shortfall at the hot corners was not traced.

## model_settling at ff_hot after three attempts

Attempts 2, 3 and 4 give 15.56, 20.31 and 20.41% at ff_hot, so the specification's 15% is missed there after three recorded attempts; the row stays in signoff/pending. The miss is a band crossing, not a waveform error: on the 2 V fall the transistors undershoot their final level by 10.5 mV and come back into the 5 mV band at 0.706 us, while the model undershoots by about 4 mV, never leaves the band and settles at 0.596 us. The transistors' undershoot comes from the second-stage gate staying 35 to 45 mV above rest for about 100 ns after the pull-down boost lets go, which none of the model's elements carries: attempts 3 and 4, which bring the model's gate and diodes closer to the transistors' at tt and ff_cold, move ff_hot the wrong way. The same undershoot appeared with the detector's mirrors at 7.5/6 (1.7 mV with 15/12), so a cure in the circuit, a smaller undershoot at ff_hot, would also meet this row; neither was found in this work.
