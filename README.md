# arnica-slew

arnica-slew is a gamma reference buffer for the lower half of an LCD gamma ladder (taps of 0.5 to 2.5 V), for a display power-management chip on SKY130 with g5v0d10v5 devices only. A PMOS-input two-stage Miller amplifier sets the accuracy. Beside it, a diode-loaded PMOS detector pair watches the same two inputs and feeds two current comparators whose PMOS mirrors are skewed by plus and minus delta against the detector tail. Inside the dead zone of 2*deltaI/gm both comparators rest against a rail and the push-pull boost pair is off, so the buffer idles near 250 uA. Outside it the boost pair carries the load current, so a 2 V step into a panel line settles in well under 1.5 us.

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

The four leaf cells are xschem schematics in cells/. The top level, `arnica_slew` in spice/arnica_slew.spice, is a hand-written SPICE subcircuit that wires them and carries the wire loads between them, taken from the extraction of the drawn buffer. Every cell and the top are drawn by Magic Tcl scripts in layout/ (doc/layout.md), in 249 x 353 um (87,885 um2).

![The drawn buffer](doc/layout.png)

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vdd, vss | supply | 4.5 to 5.5 V | amplifier, bias, detector |
| vdd_boost, vss_boost | supply | equal to vdd, vss | sources of the boost pair only; every NMOS body and substrate tap stays on vss |
| ibias | input | 10 uA into the pin | from the chip's reference |
| en | input | 0 or vdd | active high; low turns every current off and leaves out high-impedance |
| inp | input | 0.5 to 2.5 V | tap voltage |
| fb | input | equal to out | feedback, tied to out at the pin |
| out | output | 0.5 to 2.5 V | 200 Ohm in series with 100 pF, plus 10 pF at the pin |

## Results

doc/datasheet.md gives every figure with its view and its run, the curves, the model's parameters and sweep, the planted faults, and what was run and what was not. The main figures, all from runs of 2026-12-23 at the five locked corners (tt, ss_cold, ss_hot, ff_cold, ff_hot):

| Specification row | Limit | View, run | Typical (tt) | Worst | Where |
|---|---|---|---|---|---|
| Settling of a 0.5 to 2.5 V rising step, 5 mV | at most 1.5 us | extracted leaves, leaves | 0.817 us | 0.991 us | ss_hot |
| Settling of the falling step, 5 mV | at most 1.5 us | extracted leaves, leaves | 0.693 us | 0.864 us | ss_hot |
| Output error, mean plus and minus 3 sigma, 30 samples | within 8 mV | extracted leaves, leaves | -3.96 to +1.75 mV | -3.96 mV | vin = 0.5 V |
| Boost current at rest, 20 samples at each input | at most 10 uA | extracted leaves, leaves | | 0.055 uA | ff_hot |
| Phase margin, full load | at least 50 deg | extracted leaves, leaves | 65.2 deg | 57.0 deg | ff_hot |
| Phase margin, 10 pF alone | at least 50 deg | extracted leaves, leaves | 84.6 deg | 77.4 deg | ff_hot |
| Supply charge of a rising step above quiescent | at most 330 pC | extracted leaves, leaves | 152 pC | 168 pC | ss_hot |
| Quiescent supply current, reference included | at most 500 uA, at tt | extracted leaves, leaves | 259 to 266 uA | 266 uA | vin = 0.5 V |
| Model against transistors on settling time | at most 15% | model and extracted leaves, model run | 10.42% | 15.56% | ff_hot; open |
| Dead zone over 2*deltaI/gm | 0.8 to 1.2 | extracted leaves, leaves | 1.003 to 1.007 | 0.994, 1.008 | ff_hot, ss_cold |
| Track staircase, error 1.5 us after each edge | at most 5 mV | extracted leaves, leaves | 1.46 mV | 2.13 mV | ff_hot |
| Start-up from the enable pin | at most 5 us | extracted leaves, leaves | 2.29 us | 2.53 us | ss_hot |

The leaves run is `signoff sim signoff/arnica_slew.toml` with every transistor bench, the whole run the same on the flat extraction of the drawn buffer (signoff/arnica_slew_drawn.toml), which agrees with the leaves within 0.01 us on settling and 0.1 degree on the margins, and the model run `signoff sim signoff/arnica_slew.toml model`. Every row of the specification is met except the model's settling at ff_hot, and so are both settling stretch rows and the 5 mV error stretch row. Neither step overshoots by more than 6.6 mV. The model's loop follows the transistors' within 1.9% on unity-gain frequency and 1.6 degrees on margin at every corner and load, and its stretch goal of 5% on settling is met at ss_cold. Two planted circuit faults, one of them aimed at two rows, and one layout fault are caught (the datasheet lists them).

Four items stand open in signoff/pending. The model settles the 2 V fall 15.56% early at ff_hot, where the transistors undershoot past the 5 mV band and the model does not, and one small step 37% early at ff_cold, where the transistors overshoot just past the band and the model just short of it. The second-stage gate dips below the stage's off level for the first 80 ns of the rising step at every corner, and the boost starts later than 40 ns on some edges.

What was not run: no electromigration, antenna, noise or supply-rejection check, and no resistance extraction. The model was compared with the transistors on the 2 V step, two small steps and the loop at every corner, and the sweep's other steps are the model's alone.

## Use

Two commands do all the set-up on a fresh machine of this kind. The first installs what is missing, netlists the schematics, draws the layouts, compiles the model and simulates the buffer at tt on its extracted leaves (settle and track benches); the second runs the project's tests.

    make sim
    make test

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice, Magic, OpenVAF and the sky130A kit under PDK_ROOT; tools/install.sh installs the Debian packages it uses (ImageMagick, gnuplot-nox, a virtual display). `make signoff` runs `signoff run` on each configuration in signoff/, with `--release` once signoff/pending lists no row. It runs every bench at every corner, checks DRC and LVS of every drawn cell, reruns the rows that each planted fault aims at, and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, the models configuration ends in SIGNOFF OPEN, which is not a sign-off.

| Target | What it makes |
|---|---|
| `make layout` | the GDS of every cell in build/gds/ |
| `make model` | build/model/arnica_slew.osdi, compiled by OpenVAF from model/arnica_slew.va |
| `make picture` | doc/layout.png, Magic on a virtual display, converted by ImageMagick |
| `make plots` | the datasheet's curves and the four schematic pictures in doc/plots/ (signoff/plots/arnica_slew_plots.toml, gnuplot driven by tools/plots.tcl) |
| `make sweep` | runs/model_sweep.csv: every step between the nine taps on the model at the five corners, with three steps per corner on the transistors beside it |
| `make wire-loads` | the wiring between cells for spice/arnica_slew.spice |
| `make crossings` | the corner crossings of doc/crossings.md |

CI (.ci/run) installs what it uses, builds the netlists, layouts and model from source, runs `signoff run` on each configuration in signoff/ (with `--release` once signoff/pending lists no row), prints the open items and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, amplifier, detector, boost |
| spice/ | the top level |
| layout/ | one Magic Tcl script for each cell and the top, their shared drawing steps, and the picture script |
| model/ | the Verilog-A model |
| tools/ | the install script, the wire-load script, the plot and sweep scripts |
| runs/ | the model sweep's table, generated by `make sweep` |
| benches/ | ngspice decks, one for each bench of the configurations in signoff/, with shared measurement fragments in benches/measure/, the wave decks of the plots in benches/plots/, and the model's Tcl benches in benches/model/ |
| signoff/ | the configurations (the models configuration, one for each drawn cell and one for the drawn buffer, the corner crossings, the plots and sweep), the copied locked limits and the list of open items |
| tests/ | tests of the measurement fragments on signals with known answers (tests/cases/), tests of the model bench's own measurements (tests/model.tcl), and the planted faults (tests/faults/) |
| doc/ | the datasheet, the design review table, the layout, the corner crossings, the plots and one note for each design failure met |
