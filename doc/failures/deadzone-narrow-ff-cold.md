# Dead zone narrow at ff_cold, low input

With the first sizes (M4 of 22 units of 4/8, M10 of 13, M12 of 9, pair 40/8, NMOS diodes and mirrors 10/8) the deadzone bench gave 45 to 61 mV of half-width at tt, but only 29 mV on the pull-up side at vin = 0.5 V and ff_cold.

## Cause

The pull-up side loses deltaI at a low input for three reasons. M4's Vsd is about 3.6 V there, while M10 sits near 0.8 V at its threshold, so channel-length modulation leaves M10 4.6% short of 13/22 of M4. M9's drain sits near vdd while M8's is one Vgs above vss, so M9 sinks about 1% more than M8. Together the two errors take 0.7 of the 2 units of delta. On top of that, gm at ff_cold is about 40% above tt.

A sweep of output conductance at the bias cell's current density shows that a longer L does not help the PMOS units. From 0.8 to 3.5 V of Vsd their current rises by 4.2 to 5% at every L from 8 to 20 um and every finger width from 1 to 25 um, all in the kit's 8 to 20 um bin. The NMOS mirror does improve with L:

| NMOS L (um) | current change, Vds 1.2 to 4.5 V |
|---|---|
| 8 | 3.4% |
| 12 | 2.3% |
| 16 | 1.8% |
| 20 | 1.5% |

## Fix

The PMOS units are halved to 2/8, so delta can move in steps of 12 mV instead of 33 mV. M4 has 44 units and M10 and M12 have 22 plus and minus 5, which leaves the systematic errors a smaller share of deltaI. The pair grows to 80/8 (gm near 90 uS) to bring the widths back near 50 mV at tt, and the NMOS diodes and mirrors go to 15/12. L = 16 would gain another 1.6 mV at ff_cold but makes the d8 node slower and the ss_hot fall 0.04 us longer.

The half-width is now 46 to 58 mV at tt and at least 35.6 mV at every corner and input. Over 30 mismatch samples at ff_cold the narrowest side (pull-up, vin = 0.5 V) has a sigma of 2.2 mV, and the lowest sample was 29.9 mV.
