* offset: output error at the tap, and the dead zone's clearance of the rest point, in one mismatch sample, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp fb out arnica_slew_upper
.include ../body/offset.inc
.end
