# Upper amplifier: vdd ripple through the Miller capacitor

## What failed

With Cc (four 1.3 pF units behind a 10.6 kOhm res_high_po) from the second-stage gate to out, the upper half's supply bench (1 V on vdd and vdd_boost together, closed loop, full load, the tap through 5 kOhm) read 23.3 to 29.3 dB at 100 kHz and 4.8 to 9.3 dB at 1 MHz over the five corners and three taps. The bounds are 70 and 45 dB (`signoff run signoff/arnica_slew_upper.toml -j 3`, schematic, 2026-12-24).

## Cause

M5's source is vdd. Above the dominant pole Cc holds the gate to the quiet out, so vdd's ripple stands across M5's source-gate voltage, and the gate can follow vdd only if the first stage supplies Cc's current, j*w*Cc per volt. The rejection is then gm1/(w*Cc), the loop gain.

## Attempts

The runs below are `signoff sim` runs of the project's benches on hand-edited netlists of this cell (scratch netlists), at the corner named, 2026-12-24.

1. A PMOS common gate (60/1) between M4 and the gate node, its gate on the mirror diode d1, and Cc with its resistor into its source. At tt: 26.2 to 26.5 dB at 100 kHz and 8.9 to 9.2 dB at 1 MHz, against 25.9 to 26.1 and 6.5 to 6.7 dB before. Cause: d1 follows vdd, so the common gate's source follows vdd too. Cc then carries j*w*Cc per volt between a rippling node and the quiet out, and the common gate passes that current into the gate node as the Miller capacitor did. The low-impedance node has to stand still against vss. A common-gate NMOS above M2 would do that, but with its body on vss its gate would have to sit above vdd to keep M2 saturated at the top tap.
2. An NMOS current buffer in a branch of its own. M7 (20/1) is a common gate from two diodes on vss, M9 sinks from vbn, and M8 on d1 returns M9's current to the gate node. Cc goes into M7's source without the resistor, and M5 stays at 400/0.5. At tt: 59.0 to 59.6 dB at 100 kHz and 38.6 to 38.9 dB at 1 MHz, with phase margins of 41 to 45 degrees. Cause: the rejection is now gm1/(w*C) with C the gate node's capacitance to quiet nodes. M5's 86 fF of gate-drain overlap is most of that C. vbn's ripple from the reference reached x through the diode stack. M8's gate doubled the mirror's capacitance.
3. A replica of M7 and M9 (M13C, M13) whose current M10 and M8 return to the gate node. M5 at 30/0.5. An MIM capacitor on d1 that balances the gate node's capacitance to quiet nodes. A MOS capacitor on vb. A diode clamp at x whose current a copy routes through the replica. The supply rows held at all five corners: 72.8 to 83.4 dB at 100 kHz and 50.3 to 59.6 dB at 1 MHz. The 10 pF staircase read 1651 mV at tt (bound 5). Cause: at high frequency M7 feeds out's swing into the gate node as a current, so out, Cc, M7, the gate and M5 form a loop of two integrators (the gate node and the 10 pF). That loop rang near 40 MHz, and the pin loop gain rose back above 0 dB there. The Miller capacitor had made M5 a diode at those frequencies. Before the clamp, the rising step also charged x to 2.9 V, since M7 can only sink its 3 uA bias. The settle deck then found no settling at tt.

## Fix

30 kOhm (res_high_po_0p69, L = 63) in series with 0.3 pF (MIM, 12 x 12) from the gate node to vdd. Near 40 MHz it makes the gate node resistive and damps that loop. It goes to vdd, so it asks nothing of the gate node while the gate follows vdd. The exception is the top tap, where M5 is near triode and the gate must move 5 to 10% more than vdd. The pair became 51/14 (the same area, 40% more gm). The clamp is 4/1. The balancing capacitor is 6 x 6. `signoff run signoff/arnica_slew_upper.toml -j 3` on the schematic now signs off. The supply rows read 72.3 to 84.3 dB at 100 kHz and 47.2 to 58.8 dB at 1 MHz, lowest at the top tap at ss_hot and ff_hot. With 10 pF alone the loop's gain margin, where its phase reaches -180 degrees, is only a few dB, least at ff_hot; no row holds it, and no run of the project measures it.
