# Design failures

One note for each failure met while designing arnica-slew, with its cause and fix. The figures in these notes come from the schematic (the leaf cells with estimated wire loads), except where a note on a drawn cell names its extracted layout. The notes on the model compare the model with the extracted leaves, and say so. Each was made between 2026-12-22 and 2026-12-24 by a `signoff` run of the bench or check that the note names, at the corner it names. Where a note says scratch netlist, the run was a plain ngspice deck on an early hand-written netlist of the same circuit.
