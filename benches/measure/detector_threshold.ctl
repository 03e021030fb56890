* detector thresholds against 2*deltaI/gm at common modes of 0.5, 1.5 and 2.5 V
* Needs vdiff, the outputs up_CM and down_CM, their replicas ref_up and ref_down, and
* open hold paths rhold_up_CM, vhold_up_CM, rhold_down_CM and vhold_down_CM.
* A side's threshold is the input difference (inp minus fb) at which its
* output crosses its replica. The search stays on that side of zero, so a
* comparator that conducts at rest fails it.
dc vdiff -150m 150m 0.5m
foreach cm 0p5 1p5 2p5
  let over_up = v(ref_up) - v(up_$cm)
  let over_down = v(down_$cm) - v(ref_down)
  meas dc threshold_up_$cm when over_up=0 rise=1 from=0 to=150m
  meas dc threshold_down_$cm when over_down=0 fall=1 from=-150m to=0
  meas dc held_up_$cm find v(ref_up) at=0
  meas dc held_down_$cm find v(ref_down) at=0

  unlet level
  let level = held_up_$cm
  alter vhold_up_$cm = $&level
  alter rhold_up_$cm = 1m
  unlet level
  let level = held_down_$cm
  alter vhold_down_$cm = $&level
  alter rhold_down_$cm = 1m
end

* hold sweep: each output held at its replica's voltage
* At zero difference the hold source carries deltaI (I10 - I9, or I11 - I12)
* plus the diode's 20 nA. The slope of that current against the difference is gm/2.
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

  unlet half_up_{$cm}_mv half_down_{$cm}_mv ratio_up ratio_down ratio
  let half_up_{$cm}_mv = dc1.threshold_up_$cm * 1000
  let half_down_{$cm}_mv = -dc1.threshold_down_$cm * 1000
  let ratio_up = dc1.threshold_up_$cm / predicted_up
  let ratio_down = -dc1.threshold_down_$cm / predicted_down
  let ratio = ratio_up
  print ratio half_up_{$cm}_mv
  unlet ratio
  let ratio = ratio_down
  print ratio half_down_{$cm}_mv
end
