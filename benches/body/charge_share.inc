* charge_share body: a column driver's 10 pF at 0 V switched onto the line through 50 Ohm, with
* the deck's buffer xdut at rest
.include ../buffer.inc
ven en 0 {vdd}
vin source 0 {vin}
.include ../full_load.inc

* The share capacitor is held at 0 V until 5 us, then joined to the line.
vshare share 0 pwl(0 0 5u 0 5.001u 1)
vhold hold 0 pwl(0 1 5u 1 5.001u 0)
sjoin line joined share 0 switch
rjoin joined column 50
shold column 0 hold 0 switch
ccolumn column 0 10p
.model switch sw(vt=0.5 vh=0.1 ron=1 roff=1e12)

.control
save v(out) v(line)
tran 1n 8u

meas tran rest avg v(out) from=4u to=5u
meas tran low min v(out) from=5u to=8u
let dip_mv = (rest - low) * 1000

let t_edge = 5u
let t_last = 7.7u
let t_end = 8u
.include ../measure/settle.ctl
let recovery_us = settle_us
print dip_mv recovery_us

* for the datasheet's curve: time (s), pin and line (V)
set wr_singlescale
wrdata charge_share.data v(out) v(line)
.endc
