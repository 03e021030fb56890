* loop body: unity-gain loop gain broken at fb, full load and 10 pF alone, around the deck's
* buffers xfull and xpin
.include ../buffer.inc
ven en 0 {vdd}
vin source 0 {vin}

* full load
vinject_full fb_full out_full dc 0 ac 1
rload out_full line 200
cline line 0 100p
cpin_full out_full 0 10p

* 10 pF alone, with its own bias reference
iref_pin vdd ibias_pin 10u
rref_pin vdd ibias_pin 5meg
vinject_pin fb_pin out_pin dc 0 ac 1
cpin_pin out_pin 0 10p

.control
save v(out_full) v(fb_full) v(out_pin) v(fb_pin)
ac dec 50 0.1 1g

let loop_gain = -v(out_full) / v(fb_full)
.include ../measure/loop_margin.ctl
let pm_full_deg = margin_deg
let ugf_full_mhz = ugf_hz / 1e6
let crossings_full = crossings

let loop_gain = -v(out_pin) / v(fb_pin)
.include ../measure/loop_margin.ctl
let pm_pin_deg = margin_deg
let ugf_pin_mhz = ugf_hz / 1e6
let crossings_pin = crossings

print pm_full_deg pm_pin_deg ugf_full_mhz ugf_pin_mhz crossings_full crossings_pin
.endc
