* amplifier_gbw: open-loop unity-gain frequency of the amplifier alone into the full load
.param vin=1.5

vdd vdd 0 {vdd}
ven_n en_n 0 0

* vbp from a reference of the bias cell's size, 11 units of 4/8 fed 10 uA
xreference vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=44 nf=11
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0
ireference vbp 0 10u

vin source 0 dc {vin} ac 1
rsource source inp 5k
xamplifier vdd 0 inp fb out vbp en_n amplifier

* The follower's DC point is closed through 1 GOhm, and 1 F holds fb at AC ground, so the
* loop is open above a few nHz.
rclose out fb 1g
chold fb 0 1

* full load
rload out line 200
cline line 0 100p
cpin out 0 10p

.control
save v(out) v(inp) v(fb)
ac dec 50 1 1g

let loop_gain = v(out) / (v(inp) - v(fb))
.include measure/loop_margin.ctl
let ugf_mhz = ugf_hz / 1e6
let dc_gain_db = db(loop_gain[0])
print ugf_mhz margin_deg dc_gain_db crossings
.endc
.end
