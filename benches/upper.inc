* the upper half: its top level and where its taps sit
.include ../spice/arnica_slew_upper.spice

* taps at vdd less 2.5, 1.5 and 0.5 V, which is base + 0.5, 1.5 and 2.5 V; the rows give the
* depth below vdd, since their taps follow the supply
.param base={vdd - 3}
.param depth=1.5
* signoff looks for the rows' parameter written alone in braces
.param tap_depth={depth}
.param vin={vdd - tap_depth}

* The second stage's gate turns the stage on downwards (PMOS), so the settle deck ramps its
* copy's gate down from vdd - 0.3 V to find the off level.
.csparam polarity=-1
.param gate_from={vdd - 0.3} gate_to={vdd - 1.2}
