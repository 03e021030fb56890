# Rising step overshoots with the drawn detector

## What failed

With the extracted detector in place of its schematic, the settle bench's rising step at tt took 0.83 us instead of 0.70 us, with a 76 mV overshoot at the pin instead of 0.4 mV. At ff_cold the rise went from 0.47 to 0.76 us with a 139 mV overshoot. The falling step barely moved (0.70 to 0.71 us at tt), and the ss corners got faster (rise 0.80 to 0.58 us at ss_cold, 0.88 to 0.82 us at ss_hot), so the slowest rise over the four corners is 0.83 us against 0.88 us on the schematic. The slowest fall is 0.88 us in both. These figures come from `signoff sim` runs, on 2026-12-23, of a copy of the settle bench that also prints the overshoot. The layout figures take the extracted detector and boost, the schematic figures every cell as schematic. With the extracted boost alone the tt figures are 0.70 and 0.70 us, so the change is the detector's.

## Cause

The input pair sits in its own n-well on tail, and that well is about 2,260 um2 (the pair is 1,280 um2 of gate plus two dummies, ring and well margin). Magic extracts 310 fF from tail to vss, almost all of it well to substrate, plus 170 fF of coupling to other nets. The schematic had none of it.

On a rising step the tail follows fb upward at the output's slew, and the current that charges this capacitance comes out of M4's 24 uA before it reaches M6. At 3.7 V/us that is 1.8 uA, a large part of the 9 uA by which M9 outweighs M10 during the slew, so the pull-up boost carries about 20% less (0.28 instead of 0.36 mA at 3.3 us). The second-stage gate is dragged 321 mV instead of 224 mV below rest, and the output overshoots on arrival. On a falling step the tail follows inp instead, and the charge goes through M5 into d7, which feeds no comparator.

Scaling only the tail-to-vss capacitor of the extracted netlist showed how steep this is at tt:

| Tail to vss | Rise (us) | Overshoot (mV) |
|---|---|---|
| none (other parasitics kept) | 0.53 | 0.4 |
| 78 fF (x 0.25) | 0.73 | 14.6 |
| 155 fF (x 0.5) | 0.77 | 33.9 |
| 233 fF (x 0.75) | 0.80 | 54.9 |
| 310 fF (as drawn) | 0.83 | 76.3 |

## Why the note's run and the whole extraction's run differed

The table above was run while only the detector and the boost were drawn, so the amplifier was still its schematic. With all four leaves extracted and the well capacitor deleted from the detector's extraction, the tt rise takes 0.80 us and approaches from below. With the same deletion and the amplifier's schematic put back it takes 0.55 us with 1.2 mV of overshoot. The extracted amplifier slews more slowly than its schematic, because its own pair's well (248 fF on its tail) and its wiring load the integrator. In the note's run the integrator therefore ran ahead of the output, the second-stage gate was still below rest when the boost handed over, and the gate's extra current carried the output through the dead zone. With the amplifier extracted, the output and the integrator move in step, the gate is back at rest when the boost stops about 50 mV short, and those last millivolts settle at the linear loop's pace (a time constant near 100 ns). These figures are from `signoff sim` runs of the settle bench on hand-edited copies of the extracted leaves, 2026-12-23.

## Fix

The pair's n-well and its ring are now on vdd, and the pair's sources reach the tail through vias of their own. The well's charge then comes from vdd, and the tail carries only the pair's junctions and gates. Three candidates were compared on the settle bench with every leaf extracted and the detector's extraction edited to match each one (2026-12-23, `signoff sim` on a configuration outside the project that points at the edited netlists). The first figure is the rise in us, the second its overshoot in mV.

| Detector | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| well on the tail, as first drawn | 0.758 / 5.8 | | | | 1.114 / 99.0 |
| well capacitor deleted, the limit a bootstrapped well can reach | 0.799 / 1.8 | | | | 0.814 / 28.9 |
| pair's bodies and well on vdd | 0.777 / 1.7 | 0.877 / 0.4 | 0.965 / 1.7 | 0.635 / 5.3 | 0.849 / 46.5 |

The well on vdd does as well as a perfect bootstrap at tt and costs no current and no follower, so it was chosen. A bootstrapped well needs a follower whose output sits near the tail, which is about 4.0 V at the top tap with a 4.5 V supply, and it was not drawn. A larger detector tail was not simulated: doubling the tail and both comparators adds about 48 uA, which the quiescent budget of 266 uA at tt does not allow. With the well on vdd the pair's |Vth| rises by the body effect at the low taps, where headroom is plentiful. At the top tap the body effect is small, and the dead-zone ratio stays 0.99 to 1.01 at every corner.

The edited extraction left 46 mV of overshoot at ff_hot, so K was swept on the drawn detector (settle bench, `signoff sim signoff/arnica_slew.toml settle --samples 0`, extracted leaves, 2026-12-23):

| K of the pull-up | tt | ss_hot | ff_hot |
|---|---|---|---|
| 45 (MDP 5.5 um) | 0.789 / 1.8 | 0.971 / 1.7 | 0.835 / 34.3 |
| 50 (MDP 5 um), kept | 0.817 / 2.0 | 0.991 / 1.6 | 0.760 / 6.5 |
| 56 (MDP 4.5 um) | 0.837 / 2.0 | 1.009 / 1.6 | 0.733 / 2.6 |

A stronger pull-up leads the integrator at the high-Cc corners, so the second stage sinks the excess and the output approaches from below. A weaker one lets the integrator run ahead at the low-Cc corners, and the output overshoots. K = 50 sits between the two. Two ways to speed the approach after hand-over were tried on the edited extraction and taken out. A boost pull-up of half the length, with its diode alike, turned on no faster and made every rise slower (tt 0.887 us, ss_hot 1.014 us). A clamp that held the second-stage gate 60 to 80 mV below rest, from a replica-biased NMOS follower, kept the rise from overshooting, but it leaked into the gate at rest and the falls overshot by 30 to 110 mV.

The rise still starts with the second-stage gate 350 to 450 mV below rest for about 80 ns, at or below the level where the second stage is off, because the pull-up comparator takes that long to swing the boost gate. The stage recovers during the slew, so the arrival is clean at every corner. The datasheet gives the gate's lowest level beside the second stage's off level.
