# Recovery from a column driver's charge share

## What failed

The charge_share bench joins 10 pF held at 0 V to the line through 50 Ohm with the buffer at rest. With the tap at 2.5 V the pin dips by 168 to 175 mV and comes back within 5 mV in 0.681 us at ff_hot and 0.525 us at ss_hot, against 0.5 us; at 0.5 and 1.5 V, and at the other corners, it recovers in 0.21 to 0.46 us (`signoff sim signoff/arnica_slew.toml settle supply charge_share`, extracted leaves, 2026-12-23).

## Cause

The line falls by about 230 mV at once and the pin by about 170 mV within 10 ns, but the pin is back within 100 ns on the class-A pull-up, before the pull-up comparator has swung its boost gate: the boost peaks near 15 uA. The dip drives the first stage hard for those 100 ns, so the second-stage gate is wound down to its off level (0.615 V against 0.640 V at ff_hot), and its recovery through Cc carries the pin 71 mV past the tap before the linear loop brings it back. With the boost's start at 55 to 70 ns, before the clamps, the same bench gave 0.548 us at ss_hot and 0.694 us at ff_hot; the clamps and the faster mirrors changed neither.

## Where it stands

The row stays open in signoff/pending. Its cure lies in the linear loop's large-signal recovery, the same as the second-stage gate's on the rise (second-stage-gate-on-the-rise.md), not in the boost.
