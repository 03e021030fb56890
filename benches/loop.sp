* loop: unity-gain loop gain broken at fb, full load and 10 pF alone
.include lower.inc
* Both margins are lowest at the top of the tap range at every corner (by 0.1 to 0.3 degrees
* against 0.5 and 1.5 V), so the loop is broken there.
.param vin=2.5
xfull vdd 0 vdd_boost vss_boost ibias en inp fb_full out_full arnica_slew
xpin vdd 0 vdd_boost vss_boost ibias_pin en inp fb_pin out_pin arnica_slew
.include body/loop.inc
.end
