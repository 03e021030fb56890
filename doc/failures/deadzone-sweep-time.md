# Deadzone bench slow at ss_hot and ff_cold

The first deadzone deck swept 2001 points and took 106 s at ff_cold against 3 s at tt. At ss_hot and ff_cold every point of a DC sweep that contains the bias cell falls back to dynamic gmin stepping (at ff_cold the bias cell alone shows it, and it stops when MREF, MCLOSE, MOFFI or MINVN is taken out). The sweep now runs from -150 to 150 mV in 0.5 mV steps, which moves no half-width by more than 0.02 mV, and the bench takes 24 s at ff_cold.
