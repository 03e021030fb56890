* the lower half: its top level and where its taps sit
.include ../spice/arnica_slew.spice

* taps at base + 0.5, 1.5 and 2.5 V
.param base=0
.param vin=1.5

* The second stage's gate turns the stage on upwards (NMOS), so the settle deck ramps its
* copy's gate up from 0.3 V to find the off level.
.csparam polarity=1
.param gate_from=0.3 gate_to=1.2
