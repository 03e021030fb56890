* bias_current: the reference copied through vbp into a replica of its own diode
vdd vdd 0 {vdd}
ven en 0 {vdd}
iref vdd ibias 10u
rref vdd ibias 5meg
xbias vdd 0 ibias en vbp vbn en_n bias

* replica of MPREF, 11 fingers of 4/8, its drain held mid-range
xreplica drain vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=44 l=8 nf=11 ad=5.8 as=6.96 pd=49.58 ps=59.58
vdrain drain 0 2.5

.control
save i(vdrain) v(vbp) v(vdd)
* a transient rather than .op, whose failure would fall back silently
tran 50n 20u
meas tran current avg i(vdrain) from=15u to=20u
meas tran vbp_level avg v(vbp) from=15u to=20u
meas tran vdd_level avg v(vdd) from=15u to=20u
let vbp_ua = current * 1e6
let vbp_drop_v = vdd_level - vbp_level
print vbp_ua vbp_drop_v
.endc
.end
