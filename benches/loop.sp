* loop: unity-gain loop gain broken at fb, full load and 10 pF alone
.include ../spice/arnica_slew.spice
.include loop.inc
.end
