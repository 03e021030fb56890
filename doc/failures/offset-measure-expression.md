# Offset bench measured no value in any run

## What failed

The first offset deck measured `avg par('v(out) - v(inp)')` inside its .control block, and every one of the 360 runs stopped with "no such vector".

## Cause

par() expressions are read only by .meas cards in the netlist. The interactive meas command takes a vector name.

## Fix

The deck builds the vectors with let (error = v(out) - v(inp), and the tail's source-drain voltage) and measures those.
