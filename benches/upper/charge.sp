* charge: supply charge above quiescent over 2 us after the 2 V rising step, full load, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew_upper
.include ../body/charge.inc
.end
