* rest: boost supply currents with the buffer settled at the tap, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew_upper
.include ../body/rest.inc
.end
