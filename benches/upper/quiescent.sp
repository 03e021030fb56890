* quiescent: all supply current at rest, unity gain, full load, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew_upper
.include ../body/quiescent.inc
.end
