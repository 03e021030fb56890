* settling of out after an input edge at t_edge, within 5 mV of its level over the window's last 0.3 us
meas tran level avg v(out) from=$&t_last to=$&t_end
let distance = abs(v(out) - level)
meas tran leaves when distance=5m fall=last from=$&t_edge to=$&t_end
let settle_us = (leaves - t_edge) * 1e6
