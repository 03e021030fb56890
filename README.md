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

The four leaf cells are xschem schematics in cells/. The top level, `arnica_slew` in spice/arnica_slew.spice, is a hand-written SPICE subcircuit that wires them and carries the estimated wire loads between them.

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

Every figure below comes from one run of `signoff run signoff/arnica_slew.toml` on 2026-12-22, the run that .ci/run makes, on the schematic: the xschem netlists of the leaf cells with junction areas and estimated wire loads. No layout is drawn yet, so no figure comes from an extracted layout, and the Verilog-A model is not built, so none comes from the model. Where a row is judged at several corners, the worst corner is named. Mismatch rows use the kit's mismatch models with fixed seeds.

| Specification row | Limit | Typical (tt) | Worst | Where |
|---|---|---|---|---|
| Settling of a 0.5 to 2.5 V rising step, 5 mV | at most 1.5 us (stretch 1.0) | 0.70 us | 0.88 us | ss_hot |
| Settling of the falling step, 5 mV | at most 1.5 us (stretch 1.0) | 0.70 us | 0.88 us | ss_hot |
| Output error, mean plus and minus 3 sigma, 30 samples | within 8 mV (stretch 5) | -4.16 to +1.58 mV | -4.16 mV | tt, vin = 0.5 V |
| Boost current at rest, 20 samples at each input | at most 10 uA | 0.001 uA | 0.018 uA | ss_hot |
| Phase margin, full load | at least 50 deg | 64.9 deg | 62.4 deg | ff_cold |
| Phase margin, 10 pF alone | at least 50 deg | 83.9 deg | 79.2 deg | ff_cold |
| Supply charge of a rising step above quiescent | at most 330 pC | 169 pC | 184 pC | ss_hot |
| Quiescent supply current, reference included | at most 500 uA, at tt | 259 to 266 uA | 266 uA | tt, vin = 0.5 V |
| Dead zone over 2*deltaI/gm, both sides at 0.5, 1.5, 2.5 V | 0.8 to 1.2 | 1.004 to 1.007 | 1.008 | ss_cold |
| Track staircase, error 1.5 us after each edge | at most 5 mV | 1.48 mV | 1.82 mV | ss_hot |
| Start-up from the enable pin | at most 5 us | 2.53 us | 2.74 us | ss_cold |
| Track staircase into 10 pF alone (the project's own row) | at most 5 mV | 1.48 mV | 1.79 mV | ss_hot |
| Model against transistors on settling time | at most 15% | not built | | |
| Output error at ss_cold, ss_hot and ff_cold, mean plus and minus 3 sigma, 30 samples (the project's own row) | within 8 mV | | -4.48 mV | ss_hot, vin = 0.5 V |
| Dead-zone clearance of the rest point, pull-up side, mean minus 3 sigma, 30 samples (the project's own row) | at least 0 mV | 38.0 mV | 27.4 mV | ff_cold, vin = 0.5 V |
| Dead-zone clearance of the rest point, pull-down side (the project's own row) | at least 0 mV | 46.6 mV | 39.9 mV | ss_cold, vin = 2.5 V |
| Settling over 10 mismatch samples, rise and fall (the project's own rows) | at most 1.5 us | | 0.90 and 0.91 us | ss_hot |

The dead zone's half-widths are 46 to 58 mV at tt and at least 35.6 mV at every corner and input (deadzone bench, schematic, no mismatch). The four rows below the model row come from a later `signoff run signoff/arnica_slew.toml --only spec` on the same day. The clearance bench reads inp minus fb at rest in the closed loop, then opens the loop in the same mismatch sample and finds where each boost device reaches 1 uA, so its figure is the dead zone's margin over the buffer's offset and the detector's own mismatch together. The narrowest single sample had 30.7 mV of margin. Three corner crossings that CI does not run are recorded in doc/crossings.md.

What was not run: any extracted layout (none is drawn), the Verilog-A model and its sweep (not built), and the planted faults (not built). These stand in signoff/pending, so the verdict is SIGNOFF OPEN, not SIGNOFF PASS.

## Use

Two commands do all the set-up on a fresh machine of this kind. The first installs what is missing, netlists the schematics and simulates the buffer at tt (settle and track benches); the second runs the project's tests.

    make sim
    make test

The project needs `signoff`, the sign-off command installed on the machine, together with xschem, ngspice and the sky130A kit under PDK_ROOT. `make signoff` runs `signoff run signoff/arnica_slew.toml`, which runs every bench at every corner and holds each figure to the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending its verdict is SIGNOFF OPEN.

CI (.ci/run) installs what it uses, builds the netlists from source, runs `signoff run` on each configuration in signoff/, prints the open items and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics: bias, amplifier, detector, boost |
| spice/ | the top level |
| benches/ | ngspice decks, one for each bench of the configurations in signoff/, with shared measurement fragments in benches/measure/ |
| signoff/ | the configuration, the copied locked limits and the list of open items |
| tests/ | tests of the measurement fragments on signals with known answers |
| doc/ | the design review table, the layout plan and one note for each design failure met |
