* track: staircase into the full load, error 1.5 us after each edge, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew_upper
.include ../body/track.inc
.end
