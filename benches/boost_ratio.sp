* boost_ratio: mirror ratio K of the drawn boost pair against diodes of the detector's sizes
vdd vdd 0 {vdd}
vsupply vdd_boost 0 {vdd}
vreturn vss_boost 0 0
.param vout=1.5
vout out 0 {vout}
* clamps off as when disabled (vbn low, vbp high): the ratio is the pair's alone
xboost vdd_boost vss_boost 0 pull_up_n pull_down out vdd 0 vdd boost

* diodes as MDP and MDN of the detector, at the full-excursion comparator current
xdiode_up pull_up_n pull_up_n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdiode_down pull_down pull_down 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
iup pull_up_n 0 8u
idown vdd pull_down 8u

.control
save i(vsupply) i(vreturn)
op
let k_up = -i(vsupply) / 8u
let k_down = i(vreturn) / 8u
print k_up k_down
.endc
.end
