# DC sweeps of the extracted buffer stalled on the bias mirror

Once the leaves were extracted, one run of the clearance bench took 57 s instead of about 1 s on the schematic. Every point of its DC sweep needed dynamic gmin stepping (tt, vin = 2.5 V, `signoff sim signoff/arnica_slew.toml clearance`).

## Cause

MREF and MSINK were drawn as one ABBA row of four 5/8 fingers on shared diffusion. Magic extracted every other finger with drain and source exchanged, so two fingers had their drain on vss and their source on ibias or vbp. With those two fingers alone exchanged back by hand, the DC sweep of the bias cell converged at every point; exchanging the PMOS fingers of the vbp diode changed nothing. The operating point was the same either way, to 0.3 mV.

## Fix

MREF and MSINK are now four single 5/8 units in ABBA order, which share no diffusion and are extracted with their drains on ibias and vbp. The run takes 16 s, about 5 s of it reading the extracted netlist, and the sweep's step went from 1 to 2 mV, which reads each threshold within 0.25 mV, on the near side.
