# Hand-run settling did not match signoff

## What failed

The settle deck that signoff wrote, run again by hand with only num_threads set, gave a rise of 0.92 us where signoff had printed 0.75 us for the same netlist.

## Cause

signoff runs ngspice with its own start-up file, which also sets ngbehavior=hsa for the SKY130 models. Without it the kit's expressions are read differently.

## Fix

Hand runs use that start-up file, by setting SPICE_USERINIT_DIR to the spice folder under the signoff output folder. The figures then agree to the last digit.
