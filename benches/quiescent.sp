* quiescent: all supply current at rest, unity gain, full load
.include lower.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
.include body/quiescent.inc
.end
