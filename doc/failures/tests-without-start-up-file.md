# Measurement tests ran without the start-up file

## What failed

tests/run.tcl wrote build/tests/.spiceinit with `set num_threads=1` alone and started ngspice from the project's root. A probe deck that echoes `$num_threads` and `$ngbehavior`, run the same way, printed neither, so every case ran on ngspice's defaults rather than signoff's.

## Cause

ngspice reads .spiceinit from the folder in SPICE_USERINIT_DIR, or else from the current folder, never from the deck's folder or from build/tests. The file was also missing `ngbehavior=hsa`, which changes how the kit's expressions are read (see hand-run-behaviour.md).

## Fix

run.tcl writes the lines that signoff writes for its own runs (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10, ngbehavior=hsa), points SPICE_USERINIT_DIR at build/tests, and stops with a failure before any case when the probe does not echo `1 hsa`. The twelve cases of the time gave the same verdicts with and without the file, because they use ideal sources and no kit models. No other script of the project starts ngspice, and signoff gives its own runs its own file.
