* rest: boost supply currents with the buffer settled at the tap
.include lower.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include body/rest.inc
.end
