* loop_wave: the loop bench's loop gains, written out for the datasheet's curves
.include ../../spice/arnica_slew.spice
.include ../buffer.inc
ven en 0 {vdd}

* broken at the top of the tap range, as in the loop bench
.param vin=2.5
vin source 0 {vin}

* full load
xfull vdd 0 vdd_boost vss_boost ibias en inp fb_full out_full arnica_slew
vinject_full fb_full out_full dc 0 ac 1
rload out_full line 200
cline line 0 100p
cpin_full out_full 0 10p

* 10 pF alone, with its own bias reference
xpin vdd 0 vdd_boost vss_boost ibias_pin en inp fb_pin out_pin arnica_slew
iref_pin vdd ibias_pin 10u
rref_pin vdd ibias_pin 5meg
vinject_pin fb_pin out_pin dc 0 ac 1
cpin_pin out_pin 0 10p

.control
save v(out_full) v(fb_full) v(out_pin) v(fb_pin)
ac dec 50 0.1 1g

* phase margins, as the loop bench reads them
let loop_gain = -v(out_full) / v(fb_full)
.include ../measure/loop_margin.ctl
let pm_full_deg = margin_deg
let gain_full_db = gain_db
let phase_full_deg = phase_deg
let loop_gain = -v(out_pin) / v(fb_pin)
.include ../measure/loop_margin.ctl
let pm_pin_deg = margin_deg
let gain_pin_db = gain_db
let phase_pin_deg = phase_deg
print pm_full_deg pm_pin_deg

* columns: frequency (Hz), then gain (dB) and unwrapped phase (deg), full load and 10 pF alone
let frequency = real(frequency)
set wr_singlescale
wrdata loop_wave.data gain_full_db phase_full_deg gain_pin_db phase_pin_deg
.endc
.end
