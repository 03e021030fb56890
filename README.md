# arnica-slew

arnica-slew is a pair of gamma reference buffers for an LCD gamma ladder, for a display power-management chip on SKY130 with g5v0d10v5 devices only. Each takes one tap voltage and drives a panel line (200 Ohm in series with 100 pF, plus 10 pF at the pin).

| Buffer | Taps | Input pair | State |
|---|---|---|---|
| `arnica_slew`, the lower half | 0.5 to 2.5 V | PMOS | schematic, layout and model; its rows run on the extracted layout |
| `arnica_slew_upper`, the upper half | vdd - 2.5 to vdd - 0.5 V (2.0 to 4.0 V at 4.5 V, 3.0 to 5.0 V at 5.5 V) | NMOS | schematic; its layout and model come after the next review |

In both, a two-stage Miller amplifier sets the accuracy. Beside it, a diode-loaded detector pair of the same type watches the same two inputs and feeds two current comparators. Each sets a skewed device, sized half the detector's tail plus or minus delta, against a mirror of the pair's fb-side diode. Inside the dead zone of 2*deltaI/gm, where deltaI is each comparator's own imbalance at its threshold as the datasheet's overview defines it, both comparators rest, each held by a clamp a few hundred mV short of its boost device's conduction, and the push-pull boost pair is off, so the buffer idles on 263 to 270 uA (lower half, extracted leaves) or 256 to 261 uA (upper half, schematic) at tt, as the results below give them. Outside it the boost pair carries the load current, so a 2 V step into a panel line settles in well under 1.5 us. The upper half is the lower half's mirror image in its amplifier and detector (amplifier_upper and detector_upper), and shares the bias and boost cells and every bench with it.

```
             +----------+  lower half: vbp to the amplifier and detector, en_n
 ibias ----->|  bias    |  upper half: vbn to the amplifier and detector, en and en_n
 en -------->|          |  both halves: vbp and vbn to the boost's clamps
             +----------+--------------+---------------------+
                                       v                     v
                              +-----------------+   +-----------------+  pull_up_n  +---------+
 inp --------+--------------->|   amplifier     |   |    detector     |------------>|  boost  |
             |                |  (or amplifier_ |   |  (or detector_  |  pull_down  |  pair   |
             +--------------->|   upper)        |   |   upper)        |------------>|         |
 fb  --------+----------------|  2-stage Miller |   | pair, diodes,   |             |         |
             |                |  Rz + Cc        |   | two comparators |             |         |
             |                +--------+--------+   +-----------------+             +----+----+
             |                         | out                                             |
             +-------------------------+-------------------------------------------------+--> out
```

The leaf cells are xschem schematics in cells/. Each top level, `arnica_slew` in spice/arnica_slew.spice and `arnica_slew_upper` in spice/arnica_slew_upper.spice, is a hand-written SPICE subcircuit that wires its leaves and carries the wire loads between them: the lower half's from the extraction of its drawn buffer, the upper half's estimated from the same extraction. The lower half's cells and top are drawn by Magic Tcl scripts in layout/ (doc/layout.md), in 249 x 353 um (87,885 um2).

![The drawn buffer](doc/layout.png)

## Ports

Both halves have the same ports, in the same order.

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd, vss | supply | 4.5 to 5.5 V | amplifier, bias, detector |
| vdd_boost, vss_boost | supply | equal to vdd, vss | sources of the boost pair only; every NMOS body and substrate tap stays on vss |
| ibias | input | 10 uA into the pin | from the chip's reference |
| en | input | 0 or vdd | active high; low turns every current off and leaves out high-impedance |
| inp | input | 0.5 to 2.5 V; upper half vdd - 2.5 to vdd - 0.5 V | tap voltage |
| fb | input | equal to out | feedback, tied to out at the pin |
| out | output | as inp | 200 Ohm in series with 100 pF, plus 10 pF at the pin |

## Results

doc/datasheet.md gives every figure with its view and its run, the curves, the model's parameters, the planted faults, and what was run and what was not.

### Lower half (arnica_slew)

The main figures, all from runs of 2026-12-23 at the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot):

| Specification row | Limit | View, run | Typical (tt) | Worst | Where |
|---|---|---|---|---|---|
| Settling of a 0.5 to 2.5 V rising step, 5 mV | at most 1.5 us | extracted leaves, leaves | 0.829 us | 1.074 us | ss_hot |
| Settling of the falling step, 5 mV | at most 1.5 us | extracted leaves, leaves | 0.621 us | 0.799 us | ss_hot |
| Output error, mean plus and minus 3 sigma, 30 samples | within 8 mV | extracted leaves, leaves | -3.96 to +1.75 mV | -3.96 mV | vin = 0.5 V |
| Boost current at rest, 20 samples at each input | at most 10 uA | extracted leaves, leaves | | 0.141 uA | ff_cold |
| Phase margin, full load | at least 50 deg | extracted leaves, leaves | 66.8 deg | 58.4 deg | ff_hot |
| Phase margin, 10 pF alone | at least 50 deg | extracted leaves, leaves | 87.4 deg | 80.1 deg | ff_hot |
| Supply charge of a rising step above quiescent | at most 330 pC | extracted leaves, leaves | 178 pC | 232 pC | ss_cold |
| Quiescent supply current, reference included | at most 500 uA, at tt | extracted leaves, leaves | 263 to 270 uA | 270 uA | vin = 0.5 V |
| Model against transistors on settling time | at most 15% | model and extracted leaves, model run | 10.39% | 15.55% | ff_hot |
| Dead zone over 2*deltaI/gm | 0.8 to 1.2 | extracted leaves, leaves | 1.003 to 1.006 | 0.993, 1.007 | ff_hot, ss_hot |
| Track staircase, error 1.5 us after each edge | at most 5 mV | extracted leaves, leaves | 1.46 mV | 2.12 mV | ff_hot |
| Start-up from the enable pin | at most 5 us | extracted leaves, leaves | 2.35 us | 2.66 us | ss_hot |

| Project row | Bound | View, run | Typical (tt) | Worst | Where |
|---|---|---|---|---|---|
| Supply rejection at the pin, vdd and vdd_boost together, 100 kHz | at least 70 dB | extracted leaves, leaves | 80.9 dB | 77.7 dB | ff_hot, vin = 0.5 V |
| The same at 1 MHz | at least 45 dB (stretch 50) | extracted leaves, leaves | 52.6 dB | 49.7 dB | ss_hot, vin = 0.5 V |
| Edge to 20 uA of boost, rise | at most 40 ns | extracted leaves, leaves | 27.8 ns | 36.3 ns | ss_hot |
| Edge to 20 uA of boost, fall | at most 40 ns | extracted leaves, leaves | 39.3 ns | 46.6 ns | ss_hot |
| Second-stage gate's lowest over its off level | at least 0 mV | extracted leaves, leaves | -143.6 mV | -215.0 mV | ss_cold |
| Charge share of 10 pF at 0 V onto the line, back within 5 mV | at most 0.5 us | extracted leaves, leaves | 0.457 us | 0.681 us | ff_hot, vin = 2.5 V |
| Boost current at rest, every one of 20 samples | at most 0.2 uA | extracted leaves, leaves | 0.057 uA | 0.141 uA | ff_cold |

The leaves run is `signoff sim signoff/arnica_slew.toml` with every transistor bench, the whole run the same on the flat extraction of the drawn buffer (signoff/arnica_slew_drawn.toml), and the model run `signoff sim signoff/arnica_slew.toml model`. Every row of the specification on the transistors is met. The rise at ss_hot misses the 1.0 us stretch (1.074 us), and the model misses its 15% on settling at ff_hot, where the transistors' fall undershoots 10.5 mV, just past the 5 mV band. Three planted circuit faults and one layout fault are caught. The Cc fault's second aim, at the model's settling row, cannot be judged while that row fails without it, and stands open (the datasheet lists them).

Six of the lower half's items stand open in signoff/pending: the model's settling at ff_hot and its small steps at ff_cold, and with them the Cc fault aimed at the model; the boost's start on the fall at ss_hot and ff_hot; the second-stage gate, which still falls below its off level on the rise at every corner; and the recovery from a column driver's charge share at a 2.5 V tap at ss_hot and ff_hot.

What was not run: no electromigration, antenna or noise check, no resistance extraction, and no ripple on vdd_boost alone. The model was compared with the transistors on the 2 V step, two small steps and the loop at every corner; `make sweep` and the lower half's `make crossings` were not rerun on the current design, so runs/model_sweep.csv and the lower half's part of doc/crossings.md come from the design before the tap and start changes.

### Upper half (arnica_slew_upper)

Every figure is from the schematic, in the run of `signoff run signoff/arnica_slew_upper.toml` that .ci/run made on 2026-12-24 (upper run), at the same five corners, with the taps at vdd less 0.5, 1.5 and 2.5 V. The configuration ends in SIGNOFF PASS. Its rows are the project's own, at the specification's limits.

| Row | Limit | View, run | Typical (tt) | Worst | Where |
|---|---|---|---|---|---|
| Settling of the vdd - 2.5 to vdd - 0.5 V rising step, 5 mV | at most 1.5 us (stretch 1.0) | schematic, upper | 0.885 us | 0.901 us | ff_hot |
| Settling of the falling step, 5 mV | at most 1.5 us (stretch 1.0) | schematic, upper | 0.631 us | 0.714 us | ff_hot |
| Overshoot, rise / fall | at most 20 mV | schematic, upper | 5.17 / 5.09 mV | 6.46 / 11.41 mV | ff_cold |
| Output error, mean plus and minus 3 sigma, 30 samples, three taps, every corner | within 8 mV (stretch 5) | schematic, upper | -2.19 to +3.24 mV | +3.52 mV | ff_hot, vdd - 2.5 V |
| Dead-zone clearance, pull-up / pull-down, mean minus 3 sigma | above 0 | schematic, upper | 40.3 / 37.3 mV | 29.6 / 26.8 mV | ff_cold |
| Boost current at rest, 20 samples at each tap and corner | at most 10 uA | schematic, upper | 0.024 uA | 0.084 uA | ff_hot |
| Phase margin, full load / 10 pF alone | at least 50 deg | schematic, upper | 83.4 / 108.8 deg | 78.4 / 101.9 deg | ff_hot / ff_cold |
| Supply charge of the step towards vdd | at most 330 pC | schematic, upper | 243 pC | 251 pC | ff_cold |
| Quiescent supply current, reference included | at most 500 uA, at tt (aim 250) | schematic, upper | 256 to 261 uA | 261 uA | vdd - 0.5 V |
| Dead zone over 2*deltaI/gm | 0.8 to 1.2 | schematic, upper | 1.006 to 1.009 | 1.011 | ss_cold |
| Track staircase, full load / 10 pF alone | at most 5 mV | schematic, upper | 0.50 / 0.50 mV | 0.64 / 0.64 mV | ff_hot |
| Start-up from the enable pin | at most 5 us | schematic, upper | 1.77 us | 2.03 us | ss_hot |
| Edge to 20 uA of boost, rise / fall | at most 40 ns | schematic, upper | 29.5 / 23.0 ns | 35.9 / 27.4 ns | ss_hot |
| Supply rejection at the pin, 100 kHz / 1 MHz | at least 70 / 45 dB | schematic, upper | 77.3 / 49.8 dB | 72.3 / 47.2 dB | ff_hot / ss_hot, vdd - 0.5 V |

Its amplifier feeds Cc back through a current buffer rather than straight to the second stage's gate, which with a PMOS second stage would leave vdd's ripple across that stage: the plain Miller capacitor gave 23 to 29 dB at 100 kHz (doc/failures/upper-supply-rejection.md). The planted fault fault_upper_skew_copied is caught by the boost at rest without mismatch. The upper half is not drawn and has no model yet; both wait for the next review and stand in signoff/pending, with the overshoot of 25.0 mV on the fall at the corner crossing tt_passives_low (doc/crossings.md).

## Use

Two commands do all the set-up on a fresh machine of this kind. The first installs what is missing, netlists the schematics, draws the layouts, compiles the model and simulates both halves at tt, the lower on its extracted leaves and the upper on its schematic (settle and track benches); the second runs the project's tests.

    make sim
    make test

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice, Magic, OpenVAF and the sky130A kit under PDK_ROOT; tools/install.sh installs the Debian packages it uses (ImageMagick, gnuplot-nox, a virtual display). `make signoff` runs `signoff run` on each configuration in signoff/, with `--release` once signoff/pending lists no row. It runs every bench at every corner, checks DRC and LVS of every drawn cell, reruns the rows that each planted fault aims at, and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the models configuration ends in SIGNOFF OPEN, which is not a sign-off.

| Target | What it makes |
|---|---|
| `make layout` | the GDS of every cell in build/gds/ |
| `make model` | build/model/arnica_slew.osdi, compiled by OpenVAF from model/arnica_slew.va |
| `make picture` | doc/layout.png, Magic on a virtual display, converted by ImageMagick |
| `make schematics` | the six schematic pictures in doc/plots/ |
| `make plots` | the datasheet's curves in doc/plots/ and the schematic pictures (signoff/plots/arnica_slew_plots.toml, gnuplot driven by tools/plots.tcl) |
| `make sweep` | runs/model_sweep.csv: every step between the nine taps on the model at the five corners, with three steps per corner on the transistors beside it |
| `make wire-loads` | the wiring between cells for spice/arnica_slew.spice |
| `make crossings` | the corner crossings of doc/crossings.md, for both halves |

CI (.ci/run) installs what it uses, builds the netlists, layouts and model from source, runs `signoff run` on each configuration in signoff/ (with `--release` once signoff/pending lists no row), prints the open items and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, amplifier, detector, boost, and the upper half's amplifier_upper and detector_upper |
| spice/ | the two top levels |
| layout/ | one Magic Tcl script for each cell and the top, their shared drawing steps, and the picture script |
| model/ | the Verilog-A model |
| tools/ | the install script, the wire-load script, the plot and sweep scripts |
| runs/ | the model sweep's table, generated by `make sweep` |
| benches/ | ngspice decks: each bench's body in benches/body/, under a thin deck for each half that sets its top level, taps and instances (benches/*.sp for the lower half through benches/lower.inc, benches/upper/*.sp through benches/upper.inc); shared measurement fragments in benches/measure/, the wave decks of the plots in benches/plots/, and the model's Tcl benches in benches/model/ |
| signoff/ | the configurations (the models configuration, the upper half's configuration, one for each drawn cell and one for the drawn buffer, the corner crossings, the plots and sweep), the copied locked limits and the list of open items |
| tests/ | tests of the measurement fragments on signals with known answers (tests/cases/), tests of the model bench's own measurements (tests/model.tcl), and the planted faults (tests/faults/) |
| doc/ | the datasheet, the design review table, the layout, the corner crossings, the plots and one note for each design failure met |
