* track_pin: the staircase into 10 pF alone, boost mode without the series resistor
.include ../spice/arnica_slew.spice
.include buffer.inc
ven en 0 {vdd}
.include staircase.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
cpin out 0 10p

.control
save v(out) v(inp)
tran 2n 28u
.include measure/track.ctl
print worst_mv edges
.endc
.end
