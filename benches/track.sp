* track: staircase into the full load, error 1.5 us after each edge
.include ../spice/arnica_slew.spice
.include buffer.inc
ven en 0 {vdd}
.include staircase.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include full_load.inc

.control
save v(out) v(inp)
tran 2n 28u
.include measure/track.ctl
print worst_mv edges
.endc
.end
