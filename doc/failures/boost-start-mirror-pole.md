# Boost start held back by the detector's mirror node

## What failed

With the clamps in the boost cell, the boost reaches 20 uA after 35/47 ns (rise/fall) at tt, 44/60 ns at ss_hot and 42/56 ns at ff_hot on the schematic (`signoff sim signoff/arnica_slew.toml settle --schematic --samples 0`), against 40 ns. Spending all the rest-current budget on the clamps gains only 1 to 3 ns.

## Cause

pull_up_n does not move by 20 mV until 10 to 12 ns after the edge, and pull_down not until 16 to 23 ns, the later the hotter. Both comparators mirror the fb-side diode M8, and its node d8 carries three 15/12 gates (about 0.9 pF) driven by M8's own falling current on the fall, so the comparators' excess builds slowly. The boost cell cannot shorten this.

## Fix

Not in the boost cell. A scratch copy of the detector netlist with M7, M8, M9 and M11 at 7.5/6 (a quarter of the gate area, same W/L) starts the boost after 20/28 ns at tt, 26/34 ns at ss_hot and 24/31 ns at ff_hot. It was not checked for the detector's offset and dead-zone rows, which its mirrors' longer L was chosen for.
