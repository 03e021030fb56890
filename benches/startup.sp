* startup: enable edge with vin = 2.5 V, full load discharged beforehand
.include lower.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include body/startup.inc
.end
