* settling of out after an input edge at t_edge: the last time it is 5 mV from its level over t_last to t_end
meas tran level avg v(out) from=$&t_last to=$&t_end
let distance = abs(v(out) - level)
meas tran spread max distance from=$&t_last to=$&t_end
if spread < 5m
  meas tran leaves when distance=5m fall=last from=$&t_edge to=$&t_last
else
* An output still moving at the end of its window has no settling time, so the measure is made to fail.
  meas tran leaves when distance=-1 from=$&t_edge to=$&t_end
end
let settle_us = (leaves - t_edge) * 1e6
