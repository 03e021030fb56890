* loop: unity-gain loop gain broken at fb, full load and 10 pF alone, upper half, at the rows' taps
.include ../upper.inc
xfull vdd 0 vdd_boost vss_boost ibias en inp fb_full out_full arnica_slew_upper
xpin vdd 0 vdd_boost vss_boost ibias_pin en inp fb_pin out_pin arnica_slew_upper
.include ../body/loop.inc
.end
