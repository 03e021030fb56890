* track_pin: the staircase into 10 pF alone, boost mode without the series resistor, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew_upper
.include ../body/track_pin.inc
.end
