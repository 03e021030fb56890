* startup: enable edge with vin = vdd - 0.5 V, full load discharged beforehand, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew_upper
.include ../body/startup.inc
.end
