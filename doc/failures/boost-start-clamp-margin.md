# Boost start against the boost at rest

## What failed

With a clamp on each comparator output, the first sizes (reference stacks of 5/1 and 20/1 at 1 uA, followers of 1/2) held pull_up_n 0.75 V below vdd and pull_down at 0.59 V at tt. The boost then started 28 and 30 ns after the edges, but drew 0.16 uA (pull-up) and 0.51 uA (pull-down) at rest (`signoff sim signoff/arnica_slew.toml settle --corner tt --schematic` with a scratch copy of the boost netlist). Long followers (1/4 and 1/8) brought the rest current down to 2 to 70 nA, but a follower in strong inversion moves its level by about 0.1 V for each e-fold of the comparator's rest excess, which mismatch and the tap spread.

## Cause

The start is the time the comparator takes to swing its output from the clamp level to the boost device's conduction. Between a rest current I and 20 uA of boost lie log10(20 uA/I) decades at 0.11 V a decade at tt (0.13 V for the NMOS side, more when hot), on about 9 uA into 0.7 pF. Each decade less rest current costs 7 to 9 ns.

## Fix

Wide reference stacks at 0.5 uA (80/1 and 40/1) and followers near moderate inversion (4/1 and 1/1) hold about 20 to 40 nA of boost at rest at tt and at most 0.097 uA in 20 samples at ff_hot, where the pull-down device alone already leaks 36 to 48 nA with its gate on vss. That leaves the start at 35 and 47 ns at tt; the rest of the delay lies before the comparator output moves at all (boost-start-mirror-pole.md).
