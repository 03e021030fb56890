* quiescent body: all supply current at rest, unity gain, full load, around the deck's buffer xdut
.include ../buffer.inc
ven en 0 {vdd}
vin source 0 {vin}
.include ../full_load.inc

.control
save v(vdd) v(out) v(inp) v(xdut.vbp) i(vdd) i(vboost)
tran 10n 20u

* both supplies, reference included
let idd = -(i(vdd) + i(vboost))
meas tran idd_early avg idd from=10u to=12u
meas tran idd_late avg idd from=18u to=20u
meas tran out_late avg v(out) from=18u to=20u
meas tran inp_late avg v(inp) from=18u to=20u
meas tran vbp_late avg v(xdut.vbp) from=18u to=20u
meas tran vdd_late avg v(vdd) from=18u to=20u

let idd_ua = idd_late * 1e6
let drift_ua = (idd_late - idd_early) * 1e6
let error_mv = (out_late - inp_late) * 1000
let vbp_drop_v = vdd_late - vbp_late
print idd_ua drift_ua error_mv vbp_drop_v
.endc
