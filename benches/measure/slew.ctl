* slew of out from level_from to level_to, between the last crossings of each within t_start to t_stop
meas tran slew_leaves when v(out)=$&level_from cross=last from=$&t_start to=$&t_stop
meas tran slew_reaches when v(out)=$&level_to cross=last from=$&t_start to=$&t_stop
let slew_v_us = abs(level_to - level_from) / (slew_reaches - slew_leaves) / 1e6
if slew_reaches le slew_leaves
* An output that reaches the second level before it leaves the first is not slewing that way,
* so the measure is made to fail.
  meas tran slew_order when v(out)=1e9 from=$&t_start to=$&t_stop
end
