# Design failures

One note for each failure met while designing arnica-slew, with its cause and fix. Every figure in these notes comes from the schematic (the leaf cells with estimated wire loads), never from a layout or the model. It was made on 2026-12-22 by a `signoff sim` run of the bench that the note names, at the corner it names. Where a note says scratch netlist, the run was a plain ngspice deck on an early hand-written netlist of the same circuit.
