# Systematic offset from the mirror load

With a 12/20 um mirror load the output sat 2 to 3.4 mV below the input at tt. The diode side of the load rested at 1.40 V while the second-stage gate rested at 0.89 V, so the two halves of the pair and the mirror saw drain voltages 0.5 V apart, and their output conductance turned that into an input offset.

Fix: a 32/8 um load, whose gate-source voltage (1.01 V) is close to the second stage's 0.89 V. The systematic error fell to -0.6 mV at all three inputs, in an operating-point sweep of the scratch netlist at tt. The load's larger gm/Id adds some mismatch, which the offset bench's 30 samples judge.
