# Boost start held back by the detector's mirror node

## What failed

With the clamps in the boost cell, the boost reaches 20 uA after 35/47 ns (rise/fall) at tt, 44/60 ns at ss_hot and 42/56 ns at ff_hot on the schematic (`signoff sim signoff/arnica_slew.toml settle --schematic --samples 0`), against 40 ns. Spending all the rest-current budget on the clamps gains only 1 to 3 ns.

## Cause

pull_up_n does not move by 20 mV until 10 to 12 ns after the edge, and pull_down not until 16 to 23 ns, the later the hotter. Both comparators mirror the fb-side diode M8, and its node d8 carries three 15/12 gates (about 0.9 pF) driven by M8's own falling current on the fall, so the comparators' excess builds slowly. The boost cell cannot shorten this.

## Fix

The detector's mirrors M7, M8, M9 and M11 are now 7.5/6, drawn as two units of 3.75/6 each in the same common-centroid order. On the extracted leaves the boost reaches 20 uA 18.7 to 36.3 ns after a rising edge and 31.0 to 46.6 ns after a falling one (`signoff sim signoff/arnica_slew.toml settle supply charge_share`, 2026-12-23). The dead-zone ratio stays 0.993 to 1.007 and the clearances at least 14.9 mV (pull-up, ss_cold, 2.5 V) and 28.1 mV (pull-down, ff_cold, 2.5 V), mean minus 3 sigma of 30 samples.

The fall still misses 40 ns at ss_hot (46.6 ns) and ff_hot (42.9 ns). The extracted detector adds about 8 ns to the schematic's 34 ns at ss_hot (with the detector's schematic in place of its extraction, 38.1 ns). A pull-down follower three times as wide raises pull_down's rest level and gains 2.4 ns at ss_hot on the schematic, but doubles the pull-down boost at rest, to 0.12 uA at ff_hot without mismatch. Mirrors of 11.25/9 start later (45 and 58 ns at ss_hot). The row stays open in signoff/pending.
