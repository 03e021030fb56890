* arnica_slew: gamma reference buffer, lower half of the ladder

.subckt arnica_slew vdd vss vdd_boost vss_boost ibias en inp fb out
xbias vdd vss ibias en vbp vbn en_n bias
xamplifier vdd vss inp fb out vbp en_n amplifier
xdetector vdd vss inp fb vbp en_n pull_up_n pull_down detector
xboost vdd_boost vss_boost vss pull_up_n pull_down out vdd vbn vbp boost

* Wiring between the cells, to ground: the flat extraction of the drawn buffer less each leaf's
* own extraction, as tools/wire_loads.tcl prints it after `make wire-loads` (2026-12-23).
cwire_vbp vbp vss 40f
cwire_vbn vbn vss 7f
cwire_en_n en_n vss 25f
cwire_inp inp vss 38f
cwire_fb fb vss 38f
cwire_pull_up_n pull_up_n vss 21f
cwire_pull_down pull_down vss 11f
cwire_out out vss 32f
.ends
