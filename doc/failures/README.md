# Design failures

One note for each failure met while designing arnica-slew, with its cause and fix. Unless a note names the extracted layout, every figure in these notes comes from the schematic (the leaf cells with estimated wire loads), never from the model. It was made on 2026-12-22 by a `signoff sim` run of the bench that the note names, at the corner it names, or on the date that the note gives. Where a note says scratch netlist, the run was a plain ngspice deck on an early hand-written netlist of the same circuit.
