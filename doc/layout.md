# Layout

Each leaf cell is drawn by a short Magic Tcl script from the kit's device generators. The amplifier pair and the detector pair are common-centroid unit arrays with dummies, the M4, M10 and M12 units of the detector form one common-centroid row, and the MIM units of Cc sit over the amplifier. The top-level script places the four cells and wires them. Extraction is capacitance only.

A drawn leaf loses its estimated wire loads in its schematic and gets a `layout` key in signoff/arnica_slew.toml, plus a configuration of kind analog with one row on that block alone, for DRC, LVS and extraction. The boost and the detector are drawn so far.

The whole-buffer rows that the specification states for extracted transistors (settling, phase margin, step charge, quiescent current and the model's agreement) must be judged on the extracted top level, not on the schematic. The drawn top level therefore gets its own configuration of kind analog, which runs the settle, loop, charge, quiescent and model benches on its extracted netlist with the locked limits and without the estimated wire loads of spice/arnica_slew.spice. Until it exists, it stands in signoff/pending as analog_arnica_slew.

## Detector

layout/detector.tcl draws the detector in 35.6 x 321.2 um (11,444 um2). Every array is one generator call with `m` units stacked along y, each unit its own diffusion with its gate pads above and below it, so any unit can be wired to any net. Three such stacks stand side by side with a channel of metal3 buses between them: the skewed row on the left, the input pair above the NMOS mirrors on the right. Each unit's source strip is tied to its ring and to a metal2 strap over the ring's side, and each drain strip reaches its bus through a metal2 stub. The output diodes, the disable switches and the enable inverter sit in a row underneath, each in its own ring.

| Array | Units | Order (bottom to top) | Well and ring |
|---|---|---|---|
| skewed row | 90 of 2/8: M4 44, M10 27, M12 17, one dummy at each end | mirror-symmetric, built from the counts (below) | n-well and ring on vdd |
| input pair | 10 of 20/8: M5 4, M6 4, one dummy at each end | M5 M6 M6 M5 M5 M6 M6 M5 | own n-well and ring on tail |
| NMOS mirrors | 10 of 7.5/12: M7, M8, M9, M11 two each, one dummy at each end | M7 M8 M9 M11 M11 M9 M8 M7 | p-tap ring on vss |

The dummies have gate, source and drain on their ring's net, so LVS drops them. LVS merges the units into the schematic's devices.

### The skewed row

The script holds the unit counts as variables and builds the order from them. Each half of the row takes half of each device's units (22 of M4, 13 of M10 and 8 of M12) and spreads them evenly: slot by slot it places the device that lags furthest behind its share. The other half is the mirror image, and the odd unit of M10 and of M12 sits at the two centre slots, M10 just below the centre and M12 just above. A linear gradient along the row therefore cancels except for those two units. The unit pitch is 3.18 um.

| Device | Units | Centroid from the row's centre |
|---|---|---|
| M4 | 44 | 0 |
| M10 | 27 | -0.0185 pitch (-0.059 um) |
| M12 | 17 | +0.0294 pitch (+0.094 um) |

### Wiring

| Net | Where it runs |
|---|---|
| vdd | metal2 strap over the row's left side, down to a metal1 rail over the diode row |
| vss | the mirrors' ring and strap, down to a metal1 rail over the NMOS switches |
| tail | metal3 bus from the M4 units; the pair's strap joins it under the pair |
| d7, d8 | metal3 buses from the pair's drains to the mirrors |
| pull_up_n, pull_down | metal3 buses from the row and the mirrors down to the diodes and switches |
| vbp | metal1 spine over the row's gate pads, out at the top in metal2 |
| inp, fb | metal2 over the pair's gate pads, out at the top |
| en_n, en | metal1 and metal2 under the diode row |

The mirrors' stubs cross the channel at the same place as the row's, so they run halfway between two of the row's stubs.

### Ports

| Port | Layer | Place |
|---|---|---|
| vbp, inp, fb | metal2 | top edge |
| vdd, vss | metal1 | rails above the diode row |
| pull_up_n, pull_down | metal3 | bus ends above the diode row |
| en_n | metal1 | bottom edge |

### Extracted capacitance

From `signoff extract signoff/detector.toml detector` (build/extracted/detector.spice), in fF:

| Net | Total | Largest parts |
|---|---|---|
| d7 | 85.5 | tail 28.9, vss 24.1, d8 23.4, inp 7.7 |
| d8 | 92.9 | vss 34.8, d7 23.4, tail 17.8, fb 9.7 |
| tail | 476.7 | vss 310.4 (mostly the pair's n-well), d7 28.9, pull_down 26.9, fb 24.8, inp 23.0, vdd 22.0 |
| pull_up_n | 87.9 | vdd 21.0, pull_down 20.8, vss 17.8, vbp 13.4, tail 12.5 |
| pull_down | 81.7 | tail 26.9, pull_up_n 20.8, vss 18.0, vdd 9.2 |

The tail's well capacitance slows the rising step: doc/failures/detector-tail-well.md gives the figures.
