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

Each figure below names its view and the run that made it. No figure comes from the Verilog-A model, which is not built yet. Where a row is judged at several corners the worst corner is named, and mismatch rows use the kit's mismatch models with fixed seeds.

| Run | Command, 2026-12-23 | View |
|---|---|---|
| leaves | `signoff run signoff/arnica_slew.toml` | the four leaves extracted from their layouts, joined by spice/arnica_slew.spice with the wiring between cells from the top extraction |
| whole | `signoff run signoff/arnica_slew_drawn.toml` | the flat extraction of the drawn buffer, top-level wiring included |
| schematic | `signoff sim signoff/arnica_slew.toml BENCH --schematic` for settle, loop, charge and quiescent | the xschem netlists of the leaves, for comparison |

| Specification row | Limit | Run | Typical (tt) | Worst | Where |
|---|---|---|---|---|---|
| Settling of a 0.5 to 2.5 V rising step, 5 mV | at most 1.5 us (stretch 1.0) | whole | 0.76 us | 0.92 us | ss_hot |
| | | leaves | 0.76 us | 0.92 us | ss_hot |
| | | schematic | 0.70 us | 0.88 us | ss_hot |
| Settling of the falling step, 5 mV | at most 1.5 us (stretch 1.0) | whole | 0.70 us | 0.87 us | ss_hot |
| | | leaves | 0.70 us | 0.87 us | ss_hot |
| | | schematic | 0.70 us | 0.88 us | ss_hot |
| Phase margin, full load | at least 50 deg | whole | 64.4 deg | 61.9 deg | ff_cold |
| | | schematic | 65.0 deg | 62.5 deg | ff_cold |
| Phase margin, 10 pF alone | at least 50 deg | whole | 83.1 deg | 78.6 deg | ff_cold |
| | | schematic | 84.0 deg | 79.3 deg | ff_cold |
| Supply charge of a rising step above quiescent | at most 330 pC | whole | 138 pC | 148 pC | ss_hot |
| | | schematic | 171 pC | 185 pC | ss_hot |
| Quiescent supply current, reference included | at most 500 uA, at tt | whole | 259 to 266 uA | 266 uA | vin = 0.5 V |
| | | schematic | 259 to 266 uA | 266 uA | vin = 0.5 V |
| Output error, mean plus and minus 3 sigma, 30 samples | within 8 mV (stretch 5) | leaves | -3.96 to +1.75 mV | -3.96 mV | vin = 0.5 V |
| Boost current at rest, 20 samples at each input | at most 10 uA | leaves | 0.0015 uA | 0.018 uA | ss_hot |
| Dead zone over 2*deltaI/gm, both sides at 0.5, 1.5, 2.5 V | 0.8 to 1.2 | leaves | 1.004 to 1.007 | 1.008 | ss_cold |
| Track staircase, error 1.5 us after each edge | at most 5 mV | leaves | 1.46 mV | 1.82 mV | ss_hot |
| Start-up from the enable pin | at most 5 us | leaves | 2.89 us | 3.13 us | ss_cold |
| Model against transistors on settling time | at most 15% | | not built | | |

The project's own rows, all from the leaves run:

| Row | Bound | Typical (tt) | Worst | Where |
|---|---|---|---|---|
| Track staircase into 10 pF alone | at most 5 mV | 1.46 mV | 1.79 mV | ss_hot |
| Output error at ss_cold, ss_hot and ff_cold, mean plus and minus 3 sigma, 30 samples | within 8 mV | | -4.26 mV | ss_hot, vin = 0.5 V |
| Dead-zone clearance of the rest point, pull-up side, mean minus 3 sigma, 30 samples | at least 0 mV | 40.2 mV | 29.8 mV | ff_cold, vin = 0.5 V |
| Dead-zone clearance of the rest point, pull-down side, the same | at least 0 mV | 45.7 mV | 39.0 mV | ff_cold, vin = 2.5 V |
| Settling over 10 mismatch samples, rise | at most 1.5 us | | 0.96 us | ss_hot |
| Settling over 10 mismatch samples, fall | at most 1.5 us | | 0.89 us | ss_hot |

Each drawn block also holds a row of its own in its configuration (doc/layout.md gives the bounds). From the runs of those configurations on 2026-12-23, on the extracted cells: the vbp replica carries 10.8 to 11.4 uA, the amplifier's open-loop crossing with the full load is 1.24 to 1.91 MHz, the detector alone has a dead-zone ratio of 1.001 to 1.008, and the boost's mirror ratio is 51.8 to 58.9 (pull-up) and 47.1 to 53.4 (pull-down).

The extracted buffer settles up to 0.25 us slower than the schematic on the rising step at ff_cold (0.73 against 0.48 us), mostly through the input pairs' n-wells, which put about 250 fF (amplifier) and 310 fF (detector) on their tails (doc/failures/detector-tail-well.md). It draws less step charge than the schematic. The clearance bench reads inp minus fb at rest in the closed loop, then opens the loop in the same mismatch sample and finds where each boost device reaches 1 uA, so its figure is the dead zone's margin over the buffer's offset and the detector's own mismatch together. Two planted faults are caught: M12 sized like M10 fails boost_at_rest (119 to 179 uA in all 240 runs), and one M10 unit wired to pull_down fails the detector's LVS. Corner crossings that CI does not run are recorded in doc/crossings.md.

What was not run: the Verilog-A model, its sweep and the planted fault that must move it (not built), so signoff/arnica_slew.toml ends in SIGNOFF OPEN, not SIGNOFF PASS. No electromigration or antenna check was run. Mismatch was simulated on the leaves run only, not on the flat extraction of the whole buffer.

## Use

Two commands do all the set-up on a fresh machine of this kind. The first installs what is missing, netlists the schematics, draws the layouts and simulates the buffer at tt on its extracted leaves (settle and track benches); the second runs the project's tests.

    make sim
    make test

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice, Magic and the sky130A kit under PDK_ROOT. `make signoff` runs `signoff run` on each configuration in signoff/, which runs every bench at every corner, checks DRC and LVS of every drawn cell and holds each figure to its limit. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the verdict of signoff/arnica_slew.toml is SIGNOFF OPEN.

`make layout` builds the GDS of every cell into build/gds/, `make picture` plots doc/layout.png from it (Magic on a virtual display, converted by ImageMagick), `make wire-loads` prints the wiring between cells for spice/arnica_slew.spice, and `make crossings` runs the corner crossings.

CI (.ci/run) installs what it uses, builds the netlists and layouts from source, runs `signoff run` on each configuration in signoff/, prints the open items and runs `make test`. Its longest part, `signoff run signoff/arnica_slew.toml` with its planted fault, took 12 minutes of wall time on 8 cores and about 90 CPU-minutes on 2026-12-23.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, amplifier, detector, boost |
| spice/ | the top level |
| layout/ | one Magic Tcl script for each cell and the top, their shared drawing steps, and the picture script |
| tools/ | the install script and the wire-load script |
| benches/ | ngspice decks, one for each bench of the configurations in signoff/, with shared measurement fragments in benches/measure/ |
| signoff/ | the configurations (the models configuration, one for each drawn cell and one for the drawn buffer, the corner crossings), the copied locked limits and the list of open items |
| tests/ | tests of the measurement fragments on signals with known answers (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the design review table, the layout, the corner crossings and one note for each design failure met |
