* arnica_slew: gamma reference buffer, lower half of the ladder

.subckt arnica_slew vdd vss vdd_boost vss_boost ibias en inp fb out
xbias vdd vss ibias en vbp vbn en_n bias
xamplifier vdd vss inp fb out vbp en_n amplifier
xdetector vdd vss inp fb vbp en_n pull_up_n pull_down detector
xboost vdd_boost vss_boost vss pull_up_n pull_down out boost

* estimated wire loads between cells
cwire_vbp vbp vss 120f
cwire_en_n en_n vss 60f
cwire_inp inp vss 50f
cwire_fb fb vss 50f
cwire_pull_up_n pull_up_n vss 40f
cwire_pull_down pull_down vss 40f
cwire_out out vss 150f
.ends
