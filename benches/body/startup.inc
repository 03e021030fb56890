* startup body: enable edge with the input at the top tap, full load discharged beforehand,
* around the deck's buffer xdut
.include ../buffer.inc
vin source 0 {base+2.5}
.include ../full_load.inc

* enable edges through 1 kOhm
venable enable_drive 0 pwl(0 0 2u 0 2.01u {vdd} 20u {vdd} 20.01u 0)
renable enable_drive en 1k

* Out has no driver while disabled, so its level is set here instead of left to leakage.
.ic v(out)=0 v(line)=0

.control
save v(vdd) v(ibias) v(out) v(line) v(xdut.vbp) v(xdut.vbn) v(xdut.en_n) v(xdut.pull_up_n) v(xdut.pull_down) v(xdut.xamplifier.gate) i(vdd) i(vboost)
tran 2n 26u
let idd = -(i(vdd) + i(vboost))

* disabled from the start
meas tran idd_off avg idd from=1.5u to=2u
meas tran vdd_off avg v(vdd) from=1.5u to=2u
meas tran ibias_off avg v(ibias) from=1.5u to=2u
meas tran vbp_off avg v(xdut.vbp) from=1.5u to=2u
meas tran vbn_off avg v(xdut.vbn) from=1.5u to=2u
meas tran en_n_off avg v(xdut.en_n) from=1.5u to=2u
meas tran pull_up_n_off avg v(xdut.pull_up_n) from=1.5u to=2u
meas tran pull_down_off avg v(xdut.pull_down) from=1.5u to=2u
meas tran gate_off avg v(xdut.xamplifier.gate) from=1.5u to=2u
meas tran out_off max v(out) from=0 to=2u
meas tran line_off max v(line) from=0 to=2u
let idd_off_ua = idd_off * 1e6
let ibias_off_mv = (ibias_off - vdd_off) * 1000
let vbp_off_mv = (vdd_off - vbp_off) * 1000
let vbn_off_mv = vbn_off * 1000
let en_n_off_mv = (vdd_off - en_n_off) * 1000
let pull_up_n_off_mv = (vdd_off - pull_up_n_off) * 1000
let pull_down_off_mv = pull_down_off * 1000
* the second-stage gate's distance from the rail that holds the stage off
if polarity > 0
  let gate_off_mv = gate_off * 1000
else
  let gate_off_mv = (vdd_off - gate_off) * 1000
end
let out_off_mv = out_off * 1000
let line_off_mv = line_off * 1000

* enable edge
let t_edge = 2u
let t_last = 19.7u
let t_end = 20u
.include ../measure/settle.ctl
meas tran idd_on avg idd from=19u to=20u
meas tran vbp_on avg v(xdut.vbp) from=19u to=20u
let idd_on_ua = idd_on * 1e6
let out_final_v = level
let vbp_distance = abs(v(xdut.vbp) - vbp_on)
meas tran vbp_leaves when vbp_distance=10m fall=last from=2u to=20u
let vbp_settle_us = (vbp_leaves - t_edge) * 1e6

* disabled again, out held at its level
meas tran idd_again avg idd from=25u to=26u
meas tran out_hold_start find v(out) at=22u
meas tran out_hold_end find v(out) at=26u
let idd_again_ua = idd_again * 1e6
let out_drift_mv = (out_hold_end - out_hold_start) * 1000

print settle_us out_final_v vbp_settle_us idd_on_ua
print idd_off_ua idd_again_ua out_drift_mv out_off_mv line_off_mv
print ibias_off_mv vbp_off_mv vbn_off_mv en_n_off_mv pull_up_n_off_mv pull_down_off_mv gate_off_mv
.endc
