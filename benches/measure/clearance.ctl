* distance in mV from rest_difference to each boost device's threshold, after a dc sweep of inp minus fb
* A threshold is where the boost device reaches 1 uA (K times 20 nA in its comparator's diode). Each
* search stays on its own side of zero, so a comparator that conducts at zero difference fails it.
unlet threshold_up threshold_down threshold_up_mv threshold_down_mv clearance_up_mv clearance_down_mv
let boost_up = -i(vboost)
let boost_down = i(vboost_return)
meas dc threshold_up when boost_up=1u rise=1 from=0
meas dc threshold_down when boost_down=1u fall=1 to=0

let threshold_up_mv = threshold_up * 1000
let threshold_down_mv = threshold_down * 1000
let clearance_up_mv = (threshold_up - rest_difference) * 1000
let clearance_down_mv = (rest_difference - threshold_down) * 1000
