# Layout plan

No cell is drawn yet. This page holds the rules that the layout must follow when it is.

Each leaf cell is drawn by a short Magic Tcl script from the kit's device generators. The amplifier pair and the detector pair are common-centroid unit arrays with dummies, the M4, M10 and M12 units of the detector form one common-centroid row, and the MIM units of Cc sit over the amplifier. The top-level script places the four cells and wires them. Extraction is capacitance only.

A drawn leaf loses its estimated wire loads in its schematic and gets a `layout` key in signoff/arnica_slew.toml, plus a configuration of kind analog with one row on that block alone, for DRC, LVS and extraction.

The whole-buffer rows that the specification states for extracted transistors (settling, phase margin, step charge, quiescent current and the model's agreement) must be judged on the extracted top level, not on the schematic. The drawn top level therefore gets its own configuration of kind analog, which runs the settle, loop, charge, quiescent and model benches on its extracted netlist with the locked limits and without the estimated wire loads of spice/arnica_slew.spice. Until it exists, it stands in signoff/pending as analog_arnica_slew.
