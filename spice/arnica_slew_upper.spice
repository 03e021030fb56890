* arnica_slew_upper: gamma reference buffer, upper half of the ladder (NMOS input)

.subckt arnica_slew_upper vdd vss vdd_boost vss_boost ibias en inp fb out
xbias vdd vss ibias en vbp vbn en_n bias
xamplifier vdd vss inp fb out vbn en amplifier_upper
xdetector vdd vss inp fb vbn en en_n pull_up_n pull_down detector_upper
xboost vdd_boost vss_boost vss pull_up_n pull_down out vdd vbn vbp boost

* Wiring between the cells, to ground. The upper half is not drawn: these are estimates from
* the lower half's extraction (2026-12-23), with vbn taking vbp's load, since it now feeds the
* tails and the class-A device, and vbp taking vbn's, since it now feeds the boost cell alone.
* en takes en_n's load, and en_n, which reaches the detector alone, half of it.
cwire_vbn vbn vss 40f
cwire_vbp vbp vss 7f
cwire_en en vss 25f
cwire_en_n en_n vss 12f
cwire_inp inp vss 38f
cwire_fb fb vss 38f
cwire_pull_up_n pull_up_n vss 21f
cwire_pull_down pull_down vss 11f
cwire_out out vss 32f
.ends
