* charge body: supply charge above quiescent over 2 us after the 2 V rising step, full load,
* around the deck's buffer xdut
.include ../buffer.inc
ven en 0 {vdd}
vin source 0 pwl(0 {base+0.5} 5u {base+0.5} 5.01u {base+2.5} 8u {base+2.5})
.include ../full_load.inc

.control
save v(out) i(vdd) i(vboost)
tran 2n 8u

* both supplies, reference included
let idd = -(i(vdd) + i(vboost))

* quiescent just before the edge
meas tran idd_rest avg idd from=4u to=5u

* charge over the window from the edge
meas tran charge integ idd from=5u to=7u
let rise_pc = (charge - idd_rest * 2u) * 1e12
let idd_rest_ua = idd_rest * 1e6
meas tran out_end avg v(out) from=6.9u to=7u
let out_end_v = out_end
print rise_pc idd_rest_ua out_end_v
.endc
