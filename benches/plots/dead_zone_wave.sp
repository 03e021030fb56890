* dead_zone_wave: boost currents against inp minus fb, loop open, at common modes of 0.5, 1.5 and 2.5 V
.include ../../spice/arnica_slew.spice

* buffer with its own bias reference, fb and out held at the common mode
.subckt fixture vdd difference boost_supply boost_return cm=1.5
iref vdd ibias 10u
rref vdd ibias 5meg
xbuffer vdd 0 boost_supply boost_return ibias vdd inp fb out arnica_slew
binp inp 0 v = {cm} + v(difference)
vfb fb 0 {cm}
vout out 0 {cm}
.ends

vdd vdd 0 {vdd}
* A DC sweep of the open buffer falls back to gmin stepping at 168 of 301 points and took 6 minutes
* at tt, so inp is ramped at 0.5 mV/us instead, after 20 us at rest. At tt the ramp read every edge
* within 0.52 mV of that sweep's 1 mV steps, in 30 s.
vdifference difference 0 pwl(0 -150m 20u -150m 620u 150m)

xfixture_0p5 vdd difference supply_0p5 return_0p5 fixture cm=0.5
vsupply_0p5 supply_0p5 0 {vdd}
vreturn_0p5 return_0p5 0 0

xfixture_1p5 vdd difference supply_1p5 return_1p5 fixture cm=1.5
vsupply_1p5 supply_1p5 0 {vdd}
vreturn_1p5 return_1p5 0 0

xfixture_2p5 vdd difference supply_2p5 return_2p5 fixture cm=2.5
vsupply_2p5 supply_2p5 0 {vdd}
vreturn_2p5 return_2p5 0 0

.control
save v(difference) i(vsupply_0p5) i(vreturn_0p5) i(vsupply_1p5) i(vreturn_1p5) i(vsupply_2p5) i(vreturn_2p5)
tran 0.5u 620u 0 0.5u

* edges of the dead zone, where a boost device reaches 1 uA
foreach cm 0p5 1p5 2p5
  let pull_up_$cm = -i(vsupply_$cm)
  let pull_down_$cm = i(vreturn_$cm)
  meas tran edge_up_$cm find v(difference) when pull_up_$cm=1u rise=1 from=20u to=620u
  meas tran edge_down_$cm find v(difference) when pull_down_$cm=1u fall=1 from=20u to=620u
  let edge_up_{$cm}_mv = edge_up_$cm * 1000
  let edge_down_{$cm}_mv = edge_down_$cm * 1000
  print edge_up_{$cm}_mv edge_down_{$cm}_mv
end

* columns: time (s), inp minus fb (V), then pull-up and pull-down current (A) at 0.5, 1.5 and 2.5 V
set wr_singlescale
wrdata dead_zone_wave.data v(difference) pull_up_0p5 pull_down_0p5 pull_up_1p5 pull_down_1p5 pull_up_2p5 pull_down_2p5
.endc
.end
