* deadzone: detector thresholds against 2*deltaI/gm at common modes of 0.5, 1.5 and 2.5 V
.include ../spice/arnica_slew.spice

* detector with its own bias cell, loaded by the boost cell with out held at the common mode
.subckt fixture vdd en diff pull_up_n pull_down boost_supply boost_return cm=1.5
iref vdd ibias 10u
rref vdd ibias 5meg
xbias vdd 0 ibias en vbp vbn en_n bias
xdetector vdd 0 inp fb vbp en_n pull_up_n pull_down detector
xboost boost_supply boost_return 0 pull_up_n pull_down out vdd vbn vbp boost
vout out 0 {cm}
binp inp_source 0 v = {cm} + v(diff) / 2
bfb fb_source 0 v = {cm} - v(diff) / 2
rinp inp_source inp 5k
rfb fb_source fb 5k
cwire_pull_up_n pull_up_n 0 40f
cwire_pull_down pull_down 0 40f
.ends

vdd vdd 0 {vdd}
ven en 0 {vdd}
vdiff diff 0 0

* the hold paths stay open (1 TOhm) until the hold sweep
xfixture_0p5 vdd en diff up_0p5 down_0p5 supply_0p5 return_0p5 fixture cm=0.5
vsupply_0p5 supply_0p5 0 {vdd}
vreturn_0p5 return_0p5 0 0
rhold_up_0p5 up_0p5 hold_up_0p5 1e12
vhold_up_0p5 hold_up_0p5 0 0
rhold_down_0p5 down_0p5 hold_down_0p5 1e12
vhold_down_0p5 hold_down_0p5 0 0

xfixture_1p5 vdd en diff up_1p5 down_1p5 supply_1p5 return_1p5 fixture cm=1.5
vsupply_1p5 supply_1p5 0 {vdd}
vreturn_1p5 return_1p5 0 0
rhold_up_1p5 up_1p5 hold_up_1p5 1e12
vhold_up_1p5 hold_up_1p5 0 0
rhold_down_1p5 down_1p5 hold_down_1p5 1e12
vhold_down_1p5 hold_down_1p5 0 0

xfixture_2p5 vdd en diff up_2p5 down_2p5 supply_2p5 return_2p5 fixture cm=2.5
vsupply_2p5 supply_2p5 0 {vdd}
vreturn_2p5 return_2p5 0 0
rhold_up_2p5 up_2p5 hold_up_2p5 1e12
vhold_up_2p5 hold_up_2p5 0 0
rhold_down_2p5 down_2p5 hold_down_2p5 1e12
vhold_down_2p5 hold_down_2p5 0 0

.control
* A side's threshold is the input difference (inp minus fb) at which its boost
* device reaches 1 uA, K times 20 nA in the comparator's diode. The search
* stays on that side of zero, so a comparator that conducts at rest fails it.
let boost_on = 1u

* free sweep: thresholds and the outputs' threshold voltages
dc vdiff -150m 150m 0.5m
foreach cm 0p5 1p5 2p5
  let boost_up = -i(vsupply_$cm)
  let boost_down = i(vreturn_$cm)
  meas dc threshold_up_$cm when boost_up=boost_on rise=1 from=0 to=150m
  meas dc threshold_down_$cm when boost_down=boost_on fall=1 from=-150m to=0
  meas dc held_up_$cm find v(up_$cm) when boost_up=boost_on rise=1 from=0 to=150m
  meas dc held_down_$cm find v(down_$cm) when boost_down=boost_on fall=1 from=-150m to=0

  unlet level
  let level = held_up_$cm
  alter vhold_up_$cm = $&level
  alter rhold_up_$cm = 1m
  unlet level
  let level = held_down_$cm
  alter vhold_down_$cm = $&level
  alter rhold_down_$cm = 1m
end

* hold sweep: each output held at its threshold voltage
* At zero difference the hold source carries deltaI (I10 - I9, or I11 - I12)
* plus the diode's 20 nA at that voltage, about 1% of deltaI. The slope of
* that current against the difference is gm/2.
dc vdiff -2m 2m 1m
foreach cm 0p5 1p5 2p5
  unlet delta_up gm_up predicted_up delta_down gm_down predicted_down
  meas dc excess_up_$cm find i(vhold_up_$cm) at=0
  meas dc excess_up_low_$cm find i(vhold_up_$cm) at=-2m
  meas dc excess_up_high_$cm find i(vhold_up_$cm) at=2m
  meas dc excess_down_$cm find i(vhold_down_$cm) at=0
  meas dc excess_down_low_$cm find i(vhold_down_$cm) at=-2m
  meas dc excess_down_high_$cm find i(vhold_down_$cm) at=2m

  let delta_up = excess_up_$cm
  let gm_up = 2 * (excess_up_low_$cm - excess_up_high_$cm) / 4m
  let predicted_up = 2 * delta_up / gm_up
  let delta_down = -excess_down_$cm
  let gm_down = 2 * (excess_down_low_$cm - excess_down_high_$cm) / 4m
  let predicted_down = 2 * delta_down / gm_down

  unlet half_up_{$cm}_mv half_down_{$cm}_mv ratio
  let half_up_{$cm}_mv = dc1.threshold_up_$cm * 1000
  let half_down_{$cm}_mv = -dc1.threshold_down_$cm * 1000
  let ratio = dc1.threshold_up_$cm / predicted_up
  print ratio half_up_{$cm}_mv
  unlet ratio
  let ratio = -dc1.threshold_down_$cm / predicted_down
  print ratio half_down_{$cm}_mv
end
.endc
.end
