# Mirror load longer than the kit's longest bin

A mirror load of 11/22 um in the scratch netlist stopped ngspice with "could not find a valid modelname". The g5v0d10v5 models are binned in length up to 20.2 um, so nothing covers 22 um.

Fix: lengths stay at 20 um or less. The load is now 32/8 um, chosen for its gate-source voltage (see systematic-offset.md).
