* settle: 0.5 to 2.5 V step and back into the full load
.include lower.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew
xstage vdd 0 vdd 0 stage_ibias en stage_level stage_level stage_level arnica_slew
.include body/settle.inc
.end
