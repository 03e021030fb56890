* settle body: the 2 V step up the tap range and back into the full load, around the deck's
* buffer xdut, and the second-stage off level from the deck's second buffer xstage
.include ../buffer.inc
ven en 0 {vdd}
vin source 0 pwl(0 {base+0.5} 3u {base+0.5} 3.01u {base+2.5} 6u {base+2.5} 6.01u {base+0.5} 9u {base+0.5})
.include ../full_load.inc

* xstage has inp, fb and out held at mid-range and its own bias, and its second-stage gate is
* ramped slowly through the run: the gate level at which the stage's current falls to a tenth
* of rest. A whole buffer is used so that the flat extraction of the drawn one serves too.
istage_ref vdd stage_ibias 10u
rstage_ref vdd stage_ibias 5meg
vstage_level stage_level 0 {base+1.5}
vstage_gate xstage.xamplifier.gate 0 pwl(0 {gate_from} 9u {gate_to})

.control
save v(out) v(xdut.xamplifier.gate) v(inp) v(source) i(vboost) i(vboost_return) i(vstage_level) v(xstage.xamplifier.gate)
tran 2n 9u

* second stage's off level: its current is the class-A current less what vstage_level takes
let stage_current = polarity * i(vstage_level)
meas tran class_a avg stage_current from=0.1u to=0.3u
let off_current = 0.9 * class_a
meas tran off_v find v(xstage.xamplifier.gate) when stage_current=$&off_current fall=1
let class_a_ua = class_a * 1e6
print off_v class_a_ua

* second-stage gate at rest
meas tran gate_rest avg v(xdut.xamplifier.gate) from=2.7u to=3u

* rising step
let t_edge = 3u
let t_last = 5.7u
let t_end = 6u
.include ../measure/settle.ctl
let rise_us = settle_us
meas tran rise_peak max v(out) from=3u to=6u
let rise_overshoot_mv = (rise_peak - level) * 1000
meas tran rise_gate_low min v(xdut.xamplifier.gate) from=3u to=6u
meas tran rise_gate_high max v(xdut.xamplifier.gate) from=3u to=6u
* hand-over: from about 400 mV of error the detector pair leaves full steering and the boost tapers
let handover_level = level - 0.4
meas tran rise_handover when v(out)=$&handover_level rise=1 from=3u to=6u

* falling step
let t_edge = 6u
let t_last = 8.7u
let t_end = 9u
.include ../measure/settle.ctl
let fall_us = settle_us
meas tran fall_peak min v(out) from=6u to=9u
let fall_overshoot_mv = (level - fall_peak) * 1000
meas tran fall_gate_low min v(xdut.xamplifier.gate) from=6u to=9u
meas tran fall_gate_high max v(xdut.xamplifier.gate) from=6u to=9u
let handover_level = level + 0.4
meas tran fall_handover when v(out)=$&handover_level fall=1 from=6u to=9u

let rise_gate_low_mv = (rise_gate_low - gate_rest) * 1000
let rise_gate_high_mv = (rise_gate_high - gate_rest) * 1000
let fall_gate_low_mv = (fall_gate_low - gate_rest) * 1000
let fall_gate_high_mv = (fall_gate_high - gate_rest) * 1000
print rise_us fall_us rise_overshoot_mv fall_overshoot_mv rise_gate_low_mv rise_gate_high_mv fall_gate_low_mv fall_gate_high_mv

* The gate's furthest excursion towards off on either step, against the off level, is positive
* while the stage still conducts. The lower half's stage goes off with its gate low, the upper
* half's with its gate high.
if polarity > 0
  let gate_off_side = rise_gate_low
  if fall_gate_low < gate_off_side
    let gate_off_side = fall_gate_low
  end
else
  let gate_off_side = rise_gate_high
  if fall_gate_high > gate_off_side
    let gate_off_side = fall_gate_high
  end
end
let gate_over_off_mv = polarity * (gate_off_side - off_v) * 1000
print gate_over_off_mv

* kickback at inp through the 5 kOhm source, beyond the final level
* Both are positive when inp passes its source's level, and are read from the end of each 10 ns edge.
let inp_over = v(inp) - v(source)
let inp_under = v(source) - v(inp)
meas tran rise_inp_peak max inp_over from=3.01u to=6u
meas tran fall_inp_peak max inp_under from=6.01u to=9u
let rise_inp_overshoot_mv = rise_inp_peak * 1000
let fall_inp_undershoot_mv = fall_inp_peak * 1000
print rise_inp_overshoot_mv fall_inp_undershoot_mv

* boost supply currents, peak on each edge
let boost_up = -i(vboost)
let boost_down = i(vboost_return)
meas tran rise_up_peak max boost_up from=3u to=6u
meas tran rise_down_peak max boost_down from=3u to=6u
meas tran fall_up_peak max boost_up from=6u to=9u
meas tran fall_down_peak max boost_down from=6u to=9u
let rise_boost_up_ma = rise_up_peak * 1000
let rise_boost_down_ma = rise_down_peak * 1000
let fall_boost_up_ma = fall_up_peak * 1000
let fall_boost_down_ma = fall_down_peak * 1000
print rise_boost_up_ma rise_boost_down_ma fall_boost_up_ma fall_boost_down_ma

* Current that holds the stage's gate on the step that turns the stage off, from 80 ns after the
* edge to the hand-over: the boost of that step plus the class-A current of the deck's own
* second stage, read with its gate towards off and out at mid-range. That step is the rise in the
* lower half and the fall in the upper.
if polarity > 0
  let holding = boost_up + class_a
  meas tran hold min holding from=3.08u to=$&rise_handover
else
  let holding = boost_down + class_a
  meas tran hold min holding from=6.08u to=$&fall_handover
end
let hold_ma = hold * 1000
print hold_ma

* boost's start: edge to 20 uA in the boost device of the step's direction
meas tran rise_start when boost_up=20u rise=1 from=3u to=6u
meas tran fall_start when boost_down=20u rise=1 from=6u to=9u
let rise_start_ns = (rise_start - 3u) * 1e9
let fall_start_ns = (fall_start - 6u) * 1e9
print rise_start_ns fall_start_ns
.endc
