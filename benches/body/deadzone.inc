* deadzone body: detector thresholds against 2*deltaI/gm at the half's low, middle and top taps,
* on the deck's detector half_detector

* the detector with its own bias cell, loaded by the boost cell with out held at the common mode
.subckt fixture vdd en diff pull_up_n pull_down boost_supply boost_return cm=1.5
iref vdd ibias 10u
rref vdd ibias 5meg
xbias vdd 0 ibias en vbp vbn en_n bias
xdetector vdd 0 inp fb vbp vbn en en_n pull_up_n pull_down half_detector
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
xfixture_low vdd en diff up_low down_low supply_low return_low fixture cm={base+0.5}
vsupply_low supply_low 0 {vdd}
vreturn_low return_low 0 0
rhold_up_low up_low hold_up_low 1e12
vhold_up_low hold_up_low 0 0
rhold_down_low down_low hold_down_low 1e12
vhold_down_low hold_down_low 0 0

xfixture_mid vdd en diff up_mid down_mid supply_mid return_mid fixture cm={base+1.5}
vsupply_mid supply_mid 0 {vdd}
vreturn_mid return_mid 0 0
rhold_up_mid up_mid hold_up_mid 1e12
vhold_up_mid hold_up_mid 0 0
rhold_down_mid down_mid hold_down_mid 1e12
vhold_down_mid hold_down_mid 0 0

xfixture_high vdd en diff up_high down_high supply_high return_high fixture cm={base+2.5}
vsupply_high supply_high 0 {vdd}
vreturn_high return_high 0 0
rhold_up_high up_high hold_up_high 1e12
vhold_up_high hold_up_high 0 0
rhold_down_high down_high hold_down_high 1e12
vhold_down_high hold_down_high 0 0

.control
* A side's threshold is the input difference (inp minus fb) at which its boost
* device reaches 1 uA, K times 20 nA in the comparator's diode. The search
* stays on that side of zero, so a comparator that conducts at rest fails it.
let boost_on = 1u

* free sweep: thresholds and the outputs' threshold voltages
dc vdiff -150m 150m 0.5m
foreach cm low mid high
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
* At zero difference the hold source carries deltaI (what the comparator's one side
* sources less what its other side sinks)
* plus the diode's 20 nA at that voltage, about 1% of deltaI. The slope of
* that current against the difference is gm/2.
dc vdiff -2m 2m 1m
foreach cm low mid high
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
