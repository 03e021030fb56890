# Amplifier input pair wired for positive feedback

The first amplifier netlist (a scratch netlist, run at tt) put inp on the device whose drain is the mirror diode and fb on the device that drives the second-stage gate. The common-source NMOS second stage inverts, so that loop was positive: at power-up the gate went to 1.8 V and held out at 17 mV while the pull-up boost fought it with 330 uA.

Cause: the sign of the second stage was not counted when the pair was wired.

Fix: fb drives M1, whose drain is the mirror diode, and inp drives M2, whose drain is the second-stage gate. A rise of fb then lowers the mirror current, lifts the gate and pulls out down.
