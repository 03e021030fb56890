# Supply ripple reaches the tap through the detector pair

## What failed

With the pair's wells on vdd, the supply bench (1 V on vdd and vdd_boost together, closed loop, full load, tap at 1.5 V through the ladder's 5 kOhm) read 61.6 dB at 100 kHz and 40.5 dB at 1 MHz at the pin on the extracted leaves at tt, and the tap itself carried the ripple at 39.6 dB below it at 1 MHz (`signoff sim signoff/arnica_slew.toml supply --corner tt --at vin=1.5`, 2026-12-23). The targets are 70 and 45 dB.

## Cause

The pair's body is vdd, so its threshold moves with vdd and its common source, the tail, carries part of vdd's ripple. The pair's gate capacitance (640 um2 a side) couples the tail into inp, and the ladder's 5 kOhm lets inp follow. The buffer then follows its own input. With the tail's charge kept off the pair (the body tied to the tail, an ideal bootstrapped well with no well charge), the same bench on the schematic reads 81.6 and 57.5 dB.

## Candidates

The plan named, cheapest first, less gate area in the pair at the same W/L, and a well driven by a replica follower of fb. Each was measured on the schematic at tt with the supply bench (`signoff sim ... supply --corner tt --schematic`, 2026-12-23):

| Pair, each side | Gate area | 100 kHz | 1 MHz | Tap at 1 MHz |
|---|---|---|---|---|
| 80/8, wells on vdd (as drawn before) | 640 um2 | 61.1 dB | 40.7 dB | 40.6 dB |
| 40/4 | 160 um2 | 72.1 dB | 51.0 dB | 51.2 dB |
| 30/3 | 90 um2 | 75.8 dB | 54.2 dB | 54.9 dB |
| 20/2 | 40 um2 | 79.8 dB | 57.3 dB | 58.9 dB |
| 16/1.6 | 26 um2 | 81.1 dB | 58.4 dB | 60.4 dB |
| 80/8, body on the tail (ideal bootstrapped well) | 640 um2 | 81.6 dB | 57.5 dB | 59.5 dB |

At 20/2 the pair gives nearly all that an ideal bootstrapped well gives, with no follower, no pull-up to size for the 10 pF edge and for enable, and no tail-to-well voltage to watch. The dead zone, the settling and the overshoot barely move (tt, schematic: ratio 1.0067 to 1.0071, rise 0.730 to 0.742 us, overshoot 2.06 to 1.84 mV), since the comparators' mismatch is set by the mirrors, not the pair.

## Fix

The pair is four 5/2 units a side (20/2), a sixteenth of its former gate area, with the wells still on vdd, drawn in the same order as before. No well is driven, so the tail-minus-well figure does not apply.

On the extracted leaves at tt the bench now reads 82.4 dB at 100 kHz and 53.3 dB at 1 MHz. Over the five corners and the three taps it reads 77.7 to 84.9 dB at 100 kHz and 49.8 to 57.6 dB at 1 MHz, the lowest at ss_hot with the tap at 0.5 V (`signoff sim signoff/arnica_slew.toml supply`, 2026-12-23). The 1 MHz figure sits about 4 dB below the schematic's; where that gap comes from was not found.
