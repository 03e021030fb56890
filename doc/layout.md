# Layout

The whole buffer is drawn in Magic Tcl, one short script a cell in layout/, from the kit's device generators. `make layout` builds the GDS of the four leaves and of the top into build/gds/, and `make picture` plots the top into doc/layout.png. Every wire is drawn by the scripts themselves. layout/draw.tcl holds the few drawing steps that all of them share: a rectangle, a labelled port, a via with its metals, and the placement of one generator device by its guard ring. Extraction is capacitance only.

![The drawn buffer](layout.png)

| Cell | Script | Size (um) | Area (um2) | What sets its shape |
|---|---|---|---|---|
| arnica_slew | layout/arnica_slew.tcl | 249 x 353 | 87,885 | the detector's column beside the amplifier, the bias and the boost |
| amplifier | layout/amplifier.tcl | 144 x 139 | 20,016 | the class-A pull-up, 165 fingers of 4/8 under the four MIM units of Cc |
| detector | layout/detector.tcl | 32.6 x 320.6 | 10,461 | the skewed row of 90 units of 2/8 |
| bias | layout/bias.tcl | 128.6 x 44.0 | 5,656 | the vbp diode, 11 fingers of 4/8 |
| boost | layout/boost.tcl | 72.5 x 72.5 | 5,258 | two rows of 50 fingers of 1 um, and the two clamps above them |

Areas are signoff's figures (CELL.area_um2) from the runs of each cell's configuration on 2026-12-23.

## Configurations

Each drawn cell has a configuration of kind analog in signoff/ for DRC, LVS, extraction and one row on that block alone, at the five locked corners (signoff/common/corners.toml). signoff/arnica_slew.toml, of kind models, simulates the locked rows on the four extracted leaves, joined by spice/arnica_slew.spice. signoff/arnica_slew_drawn.toml runs the rows that the specification states for extracted transistors (settling, both phase margins, step charge and quiescent current) on the flat extraction of the whole buffer, top-level wiring included.

| Configuration | Cell | Its own row | Bound |
|---|---|---|---|
| signoff/bias.toml | bias | current of an 11-unit replica of the vbp diode at 2.5 V | 8 to 12 uA |
| signoff/amplifier.toml | amplifier | open-loop unity-gain frequency with the full load | 0.7 to 3 MHz |
| signoff/detector.toml | detector | dead zone over 2*deltaI/gm, the detector alone | 0.8 to 1.2 |
| signoff/boost.toml | boost | mirror ratio K of each boost device against a diode of the detector's size | 40 to 60 |
| signoff/arnica_slew_drawn.toml | arnica_slew | settle, phase margins, step charge, quiescent | the specification's |

The top-level subcircuit carries one capacitor a net for the wiring between the cells. Its values are the flat extraction less each leaf's own extraction, as `make wire-loads` prints them (tools/wire_loads.tcl), so the leaves-extracted view of signoff/arnica_slew.toml and the whole extraction agree.

| Net | Wiring between cells (fF) |
|---|---|
| vbp | 33 |
| en_n | 24 |
| inp | 38 |
| fb | 38 |
| pull_up_n | 10 |
| pull_down | 8 |
| out | 31 |

## Top level

The amplifier sits above the bias in the left column, the boost at its foot, and the detector's column stands to their right. Top-level wires run across on metal3 and along on metal4 and turn through via3. The supply trunks run down the west side, 4 um wide, and vss returns along the floor under the boost. The boost's supplies drop straight to their own ports on the south edge in 3 um of metal3 and metal4. On the rising edge the pull-up's supply carries a spike of 1.13 mA at tt and 1.38 mA at ff_cold for about 50 ns (settle bench on the extracted whole buffer, the run of signoff/arnica_slew_drawn.toml on 2026-12-23). That is under 0.5 mA per um of the top-level wire and 0.73 mA per um of the boost's 1.9 um metal2 band, which 26 via1 columns feed. No electromigration rule was checked, because signoff has no such check. vss_boost reaches only the pull-down's sources; the boost's substrate ring and every other tap are on vss (review case R3).

| Net | Route |
|---|---|
| vdd, vss | west trunks to each leaf's rail; vss also along the floor to the detector and the boost |
| inp | from the west port straight to the amplifier, and over the top to the detector |
| fb | metal2 under inp's metal3 to the amplifier's pin, then over the top to the detector |
| vbp | from the bias tracks' west end to the amplifier, and from their east end over the top to the detector |
| en_n | from the bias tracks' east end up to the amplifier and down under the detector |
| out | down the channel between the columns, past the boost's strap, to the south port |
| pull_up_n | across the detector's foot on metal4, then down onto the boost |
| pull_down | under the boost's foot |
| vbn, vbp | from the bias's east end down to the east end of the boost's clamp tracks |
| vdd of the boost's clamps | down the boost's west edge on metal4 to the vdd branch under it |

Every port of the top is labelled on metal at the edge: vdd, vss, ibias, en, inp (metal3) and fb (metal2) on the west edge, and vdd_boost, vss_boost and out (metal4) on the south edge.

## Amplifier

The input pair is drawn as units of 13/11, M1 and M2 cross-coupled over two rows with a dummy at each row end, in one n-well and guard ring on tail. The NMOS mirror M3/M4 uses units of 6/16 in the same arrangement, with dummies on vss. The tail is two rows of 13 fingers of 4/8 under the pull-up, and the pull-up is 11 rows of 15 fingers of 4/8 in three guard rings. The four MIM units of Cc sit over the pull-up with their metal4 top plates on zero, the Rz side, and their metal3 bottom plates on out. The supplies and the out spine are metal2 of 2.5 to 3.5 um.

The pair's n-well puts about 250 fF on tail, and the MIM generator adds about 55 fF of fringe a unit between the plates, which makes Cc about 5% larger than the schematic's. Together with the coupling of out onto vbp they slow the rising step (doc/failures/pullup-out-over-vbp.md).

## Bias and boost

The bias cell places its devices in two rows around a channel of metal3 tracks, one a net, and each terminal drops a metal2 strap to its track or its supply rail. MREF and MSINK share one four-finger generator as an ABBA row of 5/8 fingers on a common source, so the 1:1 mirror is interdigitated. The tracks run the cell's whole width, so the top level takes vbp and en_n from either end.

The boost draws each device as one row of 50 fingers in its own guard ring, the pull-up's ring on vdd_boost and the pull-down's on vss. Sources and drains join on metal2 bands across the fingers, and out leaves on a 2 um strap on the east side. The clamps and their reference stacks stand above the pair in an NMOS row and a PMOS row around a channel of metal3 tracks, as in the bias. pull_up_n and pull_down reach the channel in metal3 lanes over the pair's centre, and the clamps' vss rail joins the pair's substrate stub east of the out strap.

## Detector

layout/detector.tcl draws the detector in 32.6 x 320.6 um (10,461 um2). Every array is one generator call with `m` units stacked along y, each unit its own diffusion with its gate pads above and below it, so any unit can be wired to any net. Three such stacks stand side by side with a channel of metal3 buses between them: the skewed row on the left, the input pair above the NMOS mirrors on the right. Each unit's source strip is tied to its ring and to a metal2 strap over the ring's side, except in the input pair, whose sources reach the strap through their own vias and leave the ring on vdd. Each drain strip reaches its bus through a metal2 stub. The output diodes, the disable switches and the enable inverter sit in a row underneath, each in its own ring.

| Array | Units | Order (bottom to top) | Well and ring |
|---|---|---|---|
| skewed row | 90 of 2/8: M4 44, M10 27, M12 17, one dummy at each end | mirror-symmetric, built from the counts (below) | n-well and ring on vdd |
| input pair | 10 of 5/2: M5 4, M6 4, one dummy at each end | M5 M6 M6 M5 M5 M6 M6 M5 | own n-well and ring on vdd, joined to the row's ring over the pair; sources to the tail strap through their own vias |
| NMOS mirrors | 10 of 3.75/6: M7, M8, M9, M11 two each, one dummy at each end | M7 M8 M9 M11 M11 M9 M8 M7 | p-tap ring on vss |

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
| inp, fb | metal3 over the pair's gate pads, on stacked vias, then up to metal2 ports at the top |
| en_n, en | metal1 and metal2 under the diode row |

The mirrors' stubs cross the channel at the same place as the row's, so they run halfway between two of the row's stubs. The pair's gate pads are 2 um long, and between the drain stubs and the tail strap there is no room for two metal2 lines, so inp and fb rise over the pair in metal3 and step out to their ports 4 um apart above it. The pair sits just above the mirrors, and the space above it up to the top edge is left to those two wires.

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
| d7 | 51.1 | vss 20.2, d8 15.5, tail 8.4, vdd 3.8, inp 2.0 |
| d8 | 56.4 | vss 29.1, d7 15.5, vdd 3.9, pull_down 2.0, pull_up_n 2.0 |
| tail | 136.1 | vdd 37.5 (the pair's junctions to its well), vss 29.2, pull_down 26.7, pull_up_n 12.5, vbp 10.4 |
| pull_up_n | 88.0 | vdd 21.1, pull_down 20.8, vss 17.8, vbp 13.4, tail 12.5 |
| pull_down | 81.7 | tail 26.7, pull_up_n 20.8, vss 18.0, vdd 9.3 |
| inp | 32.0 | fb 11.2, vss 9.2, tail 4.3, vdd 4.1, d7 2.0 |
| fb | 33.7 | vss 12.0, inp 11.2, tail 6.0, vdd 2.7, d8 1.7 |

With the pair's well on its tail, the tail carried 310 fF to vss, which slowed and overshot the rising step. doc/failures/detector-tail-well.md gives the figures and the move of the well to vdd.
