# Upper detector: first cut near its ratio bound at the top tap and slow to start

## What failed

The first sizes of detector_upper took the lower detector's over: an NMOS pair of 20/2 (four 5/2 units a side), PMOS diodes and mirrors of 7.5/6, a tail of 24 units of 1/8 (21 uA), M12 of 8 units and M10 of 17. On the schematic, with the detector, its bias cell and the boost cell at common modes of vdd - 0.5, vdd - 1.5 and vdd - 2.5 V (a dead-zone deck built like benches/deadzone.sp), three figures were poor:

- The pull-down half-width reached 60.2 mV at tt and vdd - 2.5 V, over its 60 mV bound, with the pull-up side at 48.5 mV.
- At vdd - 0.5 V the pull-down threshold stood 17% beyond 2 deltaI/gm at ss_hot (ratio 1.168, bound 1.2). The pair was only 0.14 V over saturation there.
- A 2 V input edge through 5 kOhm, with fb and out held, took 37 to 45 ns to bring the boost to 20 uA (tt, ss_hot, ff_hot). The lower detector takes 19 to 32 ns in the same deck.

These figures come from `signoff sim` runs at each corner without mismatch, 2026-12-24.

## Cause

- The PMOS diodes of 7.5/6 need a Vsg of 1.7 to 1.8 V at 10 uA, with Vdsat at 0.6 to 0.7 V. At vdd - 0.5 V that leaves the pair's drain too little room above its source.
- The NMOS pair of 20/2 has a gm/Id near 13 (134 uS at 10.5 uA). A 50 mV half-width then needs 3.3 to 3.9 uA of deltaI, which leaves only 7 uA of (1/2 - delta) I. That current swings each comparator output from its clamp to where the boost diode conducts. The PMOS diode's gm (26 uS) also made d8 slower than the lower detector's NMOS node.
- Units of 1/8 carry 0.88 uA each, which moves a half-width in steps of about 13 mV. That is too coarse to bring the two sides together.

## Fix

- Pair: 10/2, as two 5/2 units a side (gm near 107 uS at tt).
- Diodes and mirrors: 11/4 (Vsg near 1.5 V, gm 44 uS).
- Tail: 48 units of 0.5/8 (23 uA, steps of about 9 mV).
- M12: 18 units (I/2 - 6). M10: 31 units (I/2 + 7).

With these sizes the half-widths are 48.6 to 51.5 mV at tt, and the ratio is 1.004 to 1.011 at all five corners and common modes. The pair is at least 0.41 V over saturation at vdd - 0.5 V, and the step deck's boost start is 16 to 32 ns.

The 11/4 mirrors alone, on the first cut, took the tt start from 36.6/33.4 ns (rise/fall) to 31.1/25.6 ns. The larger (1/2 - delta) I (8.7 uA) gave the rest, to 25.3/21.7 ns.
