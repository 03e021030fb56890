* settle: vdd - 2.5 to vdd - 0.5 V step and back into the full load, upper half
.include ../upper.inc
xdut vdd 0 vdd_boost vss_boost ibias en inp out out arnica_slew_upper
xstage vdd 0 vdd 0 stage_ibias en stage_level stage_level stage_level arnica_slew_upper
.include ../body/settle.inc
.end
