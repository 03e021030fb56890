# Narrower second stage collapsed the phase margin

## What failed

To cancel the systematic error of about -1.3 mV, the second-stage device M5 was made narrower and longer (140/2 and 100/3 in place of 200/1) so that its Vgs, which is the mirror output's drain voltage, would come up toward the diode's. The error did fall to -0.5 mV, but the full-load phase margin fell to 56 and 49 degrees at tt in the loop bench, and the rising step overshot by 9 and 18 mV.

## Cause

M5 runs near weak inversion at 165 uA, so its gm is close to Id/(n*Vt). Raising its Vgs by a useful amount pushes it into moderate inversion and cuts gm2, and with the full load the output pole gm2/110 pF (about 3.4 MHz) is the main non-dominant pole.

## Fix

M5 stays at 200/1. The systematic error is carried in the error budget instead: the nominal error is -0.9 to -1.8 mV across corners, and mean minus 3 sigma still stays within 4.5 mV.
