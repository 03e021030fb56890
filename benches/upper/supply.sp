* supply: rejection of vdd and vdd_boost together at the pin, closed loop, full load, tap through 5 kOhm, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew_upper
.include ../body/supply.inc
.end
