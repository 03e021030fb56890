# The model drew 31 uA too much at rest

The model takes the buffer's quiescent current from the quiescent deck and draws, as one last element from vdd, whatever its other elements do not. At tt it drew 293.4 uA at rest against the deck's 262.0 uA, counted as the quiescent deck counts (vdd and vdd_boost at rest before the step of the model's settle deck, vin = 0.5 V, model run's card, 2026-12-23).

## Cause

Two currents were counted twice. The deck's reference source feeds the ibias pin from vdd, about 10 uA, and the model's pin takes it, so the supply saw it once in the pin and again in the last element. This was in the model from its first version. Since the comparator outputs became nodes, both comparator sources also draw from vdd, about I_det/2 and I_det/2 - deltaI at rest, and the last element did not take them off.

## Fix

The last element takes off the pin's own current and both comparator sources at rest. The model now draws 262.03 uA at tt and 256.54 uA at ff_hot against 262.04 and 256.54 uA from the deck. No row compares the model's supply current, and the settling and loop figures did not move.
