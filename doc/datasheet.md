# arnica-slew datasheet

arnica-slew is a gamma reference buffer for the lower half of an LCD gamma ladder. It takes one tap voltage of 0.5 to 2.5 V and drives a panel line (200 Ohm in series with 100 pF, plus 10 pF at the pin) on SKY130 with g5v0d10v5 devices only.

A PMOS-input two-stage Miller amplifier sets the accuracy and the small-signal settling. Beside it, a diode-loaded PMOS detector pair watches the same two inputs and feeds two current comparators, whose PMOS mirrors are skewed by plus and minus delta against the detector's tail. Inside the dead zone of 2*deltaI/gm (about plus and minus 50 mV) both comparators rest against a rail and the push-pull boost pair is off, so the buffer idles on about 260 uA. Outside it the boost pair carries up to about half a milliampere into the line, so a 2 V step settles to 5 mV in under 1 us at every corner.

## Block diagram

```
             +----------+  vbp, en_n
 ibias ----->|  bias    |--------------+---------------------+
 en -------->|          |              |                     |
             +----------+              v                     v
                              +-----------------+   +-----------------+  pull_up_n  +---------+
 inp --------+--------------->|   amplifier     |   |    detector     |------------>|  boost  |
             |                |  2-stage Miller |   | pair, diodes,   |  pull_down  |  pair   |
             +--------------->|  Rz + Cc        |   | two comparators |------------>|         |
 fb  --------+----------------|                 |   |                 |             |         |
             |                +--------+--------+   +-----------------+             +----+----+
             |                         | out                                             |
             +-------------------------+-------------------------------------------------+--> out
```

The four leaf cells, as drawn in cells/ and exported by `make plots`:

| Cell | Schematic |
|---|---|
| bias: 10 uA reference, PMOS mirror and enable | ![bias](plots/bias.png) |
| amplifier: two-stage Miller, PMOS input | ![amplifier](plots/amplifier.png) |
| detector: pair, diode loads and two skewed comparators | ![detector](plots/detector.png) |
| boost: push-pull pair | ![boost](plots/boost.png) |

The drawn buffer is 249 x 353 um (87,885 um2):

![layout](layout.png)

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vdd, vss | supply | 4.5 to 5.5 V | amplifier, bias, detector |
| vdd_boost, vss_boost | supply | equal to vdd, vss | sources of the boost pair only; every NMOS body and substrate tap stays on vss |
| ibias | input | 10 uA into the pin | from the chip's reference |
| en | input | 0 or vdd | active high; low turns every current off and leaves out high-impedance |
| inp | input | 0.5 to 2.5 V | tap voltage |
| fb | input | equal to out | feedback, tied to out at the pin |
| out | output | 0.5 to 2.5 V | panel line |

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd (and vdd_boost) | 4.5 to 5.5 V |
| Temperature | -40 to 85 C |
| Reference current into ibias | 10 uA |
| Tap voltage at inp | 0.5 to 2.5 V, from a source of up to 5 kOhm |
| Load at out | 200 Ohm in series with 100 pF, plus 10 pF at the pin; or 10 pF alone |

Every figure below was simulated at the five locked corners:

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 5.0 V | 27 C | typical |
| ss_cold | slow | 4.5 V | -40 C | high |
| ss_hot | slow | 4.5 V | 85 C | high |
| ff_cold | fast | 5.5 V | -40 C | low |
| ff_hot | fast | 4.5 V | 85 C | low |

## Results

Each figure names its view and its run. All runs were made on 2026-12-23.

| Run | Command | View |
|---|---|---|
| release | `signoff run --release signoff/arnica_slew.toml` | the four leaves extracted from their layouts, joined by spice/arnica_slew.spice with the wiring between cells from the top extraction |
| model run | `signoff sim signoff/arnica_slew.toml model --corner tt,ss_cold,ss_hot,ff_cold` | the Verilog-A model and the extracted leaves, after the model's last change |
| whole | `signoff run --release signoff/arnica_slew_drawn.toml` | the flat extraction of the drawn buffer, top-level wiring included |
| sweep | `make sweep` | the model, with three steps per corner on the extracted leaves |
| plots | `make plots` | the extracted leaves and the model, for the curves |

Rows of the specification. Typical is tt; worst is the worst corner, named. Mismatch rows use the kit's mismatch models with fixed seeds.

| Row | Limit | View, run | Typical | Worst | Where |
|---|---|---|---|---|---|
| Settling of the 0.5 to 2.5 V step, 5 mV | at most 1.5 us (stretch 1.0) | extracted leaves, release | 0.758 us | 0.915 us | ss_hot |
| | | whole buffer, whole | 0.76 us | 0.92 us | ss_hot |
| Settling of the 2.5 to 0.5 V step, 5 mV | at most 1.5 us (stretch 1.0) | extracted leaves, release | 0.697 us | 0.870 us | ss_hot |
| | | whole buffer, whole | 0.70 us | 0.87 us | ss_hot |
| Output error, mean plus and minus 3 sigma, 30 samples at 0.5, 1.5, 2.5 V | within 8 mV (stretch 5) | extracted leaves, release | -3.96 to +1.75 mV | -3.96 mV | tt, vin = 0.5 V |
| Boost current at rest, 20 samples at each input | at most 10 uA | extracted leaves, release | | 0.018 uA | ss_hot, vin = 2.5 V |
| Phase margin, full load | at least 50 deg | extracted leaves, release | 64.4 deg | 62.0 deg | ff_cold |
| | | whole buffer, whole | 64.4 deg | 61.9 deg | ff_cold |
| Phase margin, 10 pF alone | at least 50 deg | extracted leaves, release | 83.2 deg | 78.7 deg | ff_cold |
| | | whole buffer, whole | 83.1 deg | 78.6 deg | ff_cold |
| Supply charge of a rising step above quiescent | at most 330 pC | extracted leaves, release | 138 pC | 148 pC | ss_hot |
| Quiescent supply current, reference included | at most 500 uA at tt | extracted leaves, release | 259 to 266 uA | 266 uA | vin = 0.5 V |
| Model against transistors on settling time | at most 15% (project's stretch 5%) | model and extracted leaves, model run | 3.5% | 11.5% | ff_cold |
| Dead zone over 2*deltaI/gm, both sides at 0.5, 1.5, 2.5 V | 0.8 to 1.2 | extracted leaves, release | 1.004 to 1.007 | 1.008 | ss_cold |
| Track staircase, error 1.5 us after each edge | at most 5 mV | extracted leaves, release | 1.46 mV | 1.82 mV | ss_hot |
| Start-up from the enable pin | at most 5 us | extracted leaves, release | 2.89 us | 3.13 us | ss_cold |

The project's own rows, from the release run on the extracted leaves except where named:

| Row | Bound | Typical | Worst | Where |
|---|---|---|---|---|
| Track staircase into 10 pF alone | at most 5 mV | 1.46 mV | 1.79 mV | ss_hot |
| Output error at ss_cold, ss_hot and ff_cold, 30 samples | within 8 mV | | -4.26 mV | ss_hot, vin = 0.5 V |
| Dead-zone clearance of the rest point, pull-up side, mean minus 3 sigma, 30 samples | at least 0 mV | | 29.8 mV | ff_cold, vin = 0.5 V |
| Dead-zone clearance of the rest point, pull-down side, the same | at least 0 mV | | 39.0 mV | ff_cold, vin = 2.5 V |
| Settling over 10 mismatch samples, rise | at most 1.5 us | | 0.96 us | ss_hot |
| Settling over 10 mismatch samples, fall | at most 1.5 us | | 0.89 us | ss_hot |
| Model against transistors, stretch (model run) | at most 5% | 3.5% | 11.5% | ff_cold (missed there alone) |

Every drawn cell passes DRC and LVS in its own configuration and holds one row of its own (doc/layout.md gives the bounds). In the runs of those configurations of 2026-12-23 on the extracted cells, the vbp replica carries 10.8 to 11.4 uA, the amplifier's open-loop crossing with the full load is 1.24 to 1.91 MHz, the detector alone has a dead-zone ratio of 1.001 to 1.008, and the boost's mirror ratio is 51.8 to 58.9 (pull-up) and 47.1 to 53.4 (pull-down).

The settle bench also prints what the buffer does to its source and its boost supplies. On the flat extraction of the whole buffer (whole run), inp leaves its 5 kOhm source by 54 to 70 mV on the rise and by 199 to 279 mV on the fall over the four corners, largest at ss_cold on the fall. The pull-up boost peaks at 0.97 mA (ss_hot) to 1.38 mA (ff_cold), 1.13 mA at tt, for about 40 ns on the rise, and the pull-down at 0.47 to 0.54 mA on the fall.

## Planted faults

| Fault | Slip | Caught by |
|---|---|---|
| fault_skew_copied | M12 sized like M10 in the schematic and the layout | boost_at_rest: the pull-down boost conducts at rest |
| fault_unit_miswired | one M10 unit of the skewed row wired to pull_down in the layout | the detector's LVS, on the device sizes |
| fault_cc_half_open | two of Cc's four MIM units with their top plates on out, in the schematic and the layout | phase_margin_full: 42.5 deg at tt, 44.8 at ss_hot, 40.5 at ff_cold (50.5 at ss_cold) against 64.4, 67.2, 62.0 and 73.1 without it |
| fault_cc_half_open_model | the same slip | model_settling: 32.8% at tt, 33.3% at ss_hot, 27.7% at ff_cold (1.7% at ss_cold) |

Floating top plates leave nodes that only capacitors touch, at which ngspice finds no operating point, so the Cc fault shorts the two units out instead. Its margins come from `signoff sim signoff/arnica_slew.toml loop` on a patched copy, on the extracted layout. The half Cc moves the model's figures as the block decks take them:

| Corner | Gain-bandwidth without, with | Linear slew without, with |
|---|---|---|
| tt | 1.81, 3.56 MHz | 4.76, 8.45 V/us |
| ss_cold | 1.83, 3.62 MHz | 4.27, 7.85 V/us |
| ss_hot | 1.45, 2.86 MHz | 4.15, 7.48 V/us |
| ff_cold | 2.40, 4.70 MHz | 5.57, 9.78 V/us |

The figures with the fault, and its model_settling figures, come from the model bench run by `signoff sim` on a copy with the fault's patch applied and its build run, after the model's last change. The release run caught all three fault entries, the model one with the model's previous version.

## Curves

The rising and falling 2 V steps at the five corners, on the extracted leaves, with the currents of the two boost supplies. The pull-up boost turns on about 80 ns after the rising edge, while its comparator swings the boost gate, and then carries 0.3 to 0.45 mA while out moves.

![Rising step](plots/settle_rise.png)

![Falling step](plots/settle_fall.png)

Loop gain and phase with the loop broken at fb, for the full load and for 10 pF alone, at tt and at ff_hot, where the margins are least:

![Loop gain](plots/loop.png)

The boost current against inp minus fb with the loop open, at the three common modes of the tap range. The flat middle is the dead zone. Its edges here come from a slow ramp and read within 0.52 mV of a DC sweep at tt.

![Dead zone](plots/dead_zone.png)

The Verilog-A model over the extracted transistors on the 2 V step at tt:

![Model over transistors](plots/model.png)

These pictures come from `make plots` of 2026-12-23 (signoff/plots/arnica_slew_plots.toml, extracted leaves), and the layout from `make picture`.

## The Verilog-A model

model/arnica_slew.va has the ports of the buffer, so the same decks and the same load drive it. OpenVAF compiles it in the build (`make model`), and it has no events. It holds:

- the amplifier pair's common source as a node, fed by the tail, loaded by its well and by both gates, with the pair conducting above the lower input by a square law and the difference steering its current;
- the Miller integrator: Cc in series with Rz from the second-stage gate to out;
- the second stage, whose gate is a state that the first stage can drive off, against the class-A pull-up I2;
- the detector pair, built the same way, and its two comparators: the pull-up one sinks the fb side's current against I_det/2 + deltaI, the pull-down one sources I_det/2 - deltaI against it, and K times each excess, through a softplus, is the boost current, which saturates at K (I_det/2 - deltaI) by itself;
- the quiescent current, drawn from vdd.

The model bench (benches/model/model.tcl) characterises the model at each corner from block decks of the extracted leaves, then settles the 2 V step on the model and on the extracted leaves and prints the worse relative error. The block decks give the gain-bandwidth and both linear slews of the amplifier, the share of an input edge that its common source follows, the class-A limit, the boost current against the input difference at three common modes (dead-zone half-widths and slopes), the saturated boost current each way, the detector's tail current, the pull-up current that fb ramping at 3.75 V/us takes with inp moving alike and with inp held, and the quiescent current. The parameters that they gave, and the model's error, from the model run (`signoff sim signoff/arnica_slew.toml model --corner tt,ss_cold,ss_hot,ff_cold`, 2026-12-23):

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Gain-bandwidth, gm1/(2 pi Cc) | 1.81 MHz | 1.83 MHz | 1.45 MHz | 2.40 MHz |
| Linear slew with the common source at rest | 4.76 V/us | 4.27 V/us | 4.15 V/us | 5.57 V/us |
| Amplifier common source: well, and each gate to it | 0.97, 0.43 pF | 1.07, 0.42 pF | 0.81, 0.38 pF | 1.23, 0.50 pF |
| Class-A pull-up I2 | 168 uA | 165 uA | 164 uA | 174 uA |
| Detector tail I_det and pair gm | 23.1 uA, 84 uS | 23.1 uA, 94 uS | 22.0 uA, 74 uS | 24.9 uA, 101 uS |
| K, pull-up and pull-down | 57.2, 52.1 | 55.8, 52.3 | 56.4, 52.3 | 58.1, 51.3 |
| Detector common source: well, and each gate to it | 0.48, 1.06 pF | 0.49, 1.12 pF | 0.48, 1.02 pF | 0.50, 1.10 pF |
| Dead-zone half-widths up / down at 0.5 V | 46.9 / 58.3 mV | 45.9 / 52.0 mV | 55.0 / 62.7 mV | 36.0 / 51.9 mV |
| the same at 1.5 V | 51.1 / 54.3 mV | 50.5 / 48.0 mV | 59.0 / 58.6 mV | 40.6 / 47.8 mV |
| the same at 2.5 V | 55.7 / 50.4 mV | 55.6 / 43.8 mV | 63.7 / 54.8 mV | 45.3 / 43.8 mV |
| Quiescent current | 262 uA | 258 uA | 255 uA | 273 uA |
| Rise, model / transistors | 0.731 / 0.758 us | 0.823 / 0.854 us | 0.902 / 0.915 us | 0.814 / 0.730 us |
| Fall, model / transistors | 0.719 / 0.697 us | 0.758 / 0.778 us | 0.875 / 0.870 us | 0.565 / 0.532 us |
| settle_error_pct (limit 15%, stretch 5%) | 3.5% | 3.7% | 1.5% | 11.5% |

The dead-zone half-widths are the feet of the boost's straight line through its 20 and 60 uA points, and the saturated boost currents were 534 and 488 uA at tt (509, 489 at ss_cold; 494, 465 at ss_hot; 596, 524 at ff_cold; release run). The model meets the specification's 15% at every corner and the project's own 5% at tt, ss_cold and ss_hot. At ff_cold its boost spikes on the rising edge about 30 ns before the transistors' does and twice as high, since the model's comparator outputs have no capacitance to slew, and it settles 0.08 us late. Modelling those outputs as nodes, with capacitances from the boost's turn-on delay in a block deck, brought that rise within 8.4% but put the fall 12 to 16% off at three corners, so it was not kept (doc/failures/model-rising-edge.md).

`make sweep` runs every step between the nine taps of 0.5 to 2.5 V, both ways, on the model at the four corners (288 steps), and three steps per corner on the extracted leaves beside it (sweep run, 2026-12-23, with the model of the model run). runs/model_sweep.csv holds every step. All 288 model steps settled. The slowest is the full 0.5 to 2.5 V rise at every corner (0.90 us at ss_hot), and the fastest a 250 mV step (0.27 us at ff_cold). The model's error on the transistors' own steps shows where it can be trusted:

| Corner | 2 V rise | 2 V fall | 250 mV up | 250 mV down | 80 mV up | 80 mV down |
|---|---|---|---|---|---|---|
| tt | 3.5% | 3.2% | 17.3% | 51.5% | 30.9% | 14.7% |
| ss_cold | 3.7% | 2.5% | 12.6% | 19.2% | 15.0% | 9.1% |
| ss_hot | 1.5% | 0.5% | 10.8% | 25.9% | 12.7% | 12.1% |
| ff_cold | 11.5% | 6.1% | 17.1% | 10.6% | 35.5% | 19.0% |

The 250 mV steps run between 1.5 and 1.75 V and the 80 mV steps, just beyond the dead zone, between 1.5 and 1.58 V. The model holds on the 2 V step, for which it was characterised. On small steps the transistors' boost turns on about 120 ns after the edge, where the model's turns on at once, so the model can be off by half, though never by more than 0.12 us. The sweep's small-step times are the model's, not a prediction for the transistors (doc/design_review.rst, C7).
## What was run and what was not

Run, on 2026-12-23:

- Every row of the specification at its corners on the extracted leaves, with the mismatch samples that the rows name, the planted faults and the model bench (release run), and the model bench again after the model's last change (model run).
- Settling, both phase margins, step charge and quiescent current on the flat extraction of the whole buffer (whole run).
- DRC, LVS and each block's own row on every drawn cell, in its own configuration.
- The model sweep of every tap step at the four corners, with three steps per corner on the extracted leaves (sweep).
- The corner crossings that CI does not run (doc/crossings.md, on the extracted leaves, before the schematics were redrawn; the netlists did not change).

Not run:

- No electromigration or antenna check. The boost supplies carry spikes of up to 1.4 mA.
- No mismatch on the flat extraction of the whole buffer; mismatch was simulated on the extracted leaves only.
- No noise analysis.
- No resistance extraction; the extractions are capacitance only.
- The model was checked against the transistors on the 2 V step and on three steps per corner of the sweep only. Of the sweep's 288 model steps, 16 were also run on the transistors (the 2 V and the 1.5 to 1.75 V steps at each corner), and the other 272 are the model's alone.
- The supply range between the corners (for example 5.5 V hot) was not run, except for the crossings of doc/crossings.md.
