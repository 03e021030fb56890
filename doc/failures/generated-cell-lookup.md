# Bias devices placed from another device's box

The first bias layout put the small PMOS switches tens of microns right of their wires, and their straps ended in empty space.

## Cause

`device` in layout/draw.tcl read the placed device's fixed box from the last child that Magic lists for the cell. Magic lists children alphabetically, and the generator reuses one cell for devices of equal parameters, so the last child was often another device's. The boost passed only because its PMOS happens to sort after its NMOS.

## Fix

`device` asks Magic for the cell of the instance just placed (`instance list celldef NAME`).
