* charge_share: a column driver's 10 pF at 0 V switched onto the line through 50 Ohm, buffer at rest, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew_upper
.include ../body/charge_share.inc
.end
