* phase margin of loop_gain at its first fall through 0 dB, phase unwrapped from the lowest frequency
unlet ugf_hz phase_at_ugf margin_deg crossings
let gain_db = db(loop_gain)
let phase_deg = cph(loop_gain) * 180 / pi
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_at_ugf find phase_deg at=ugf_hz

* A loop that does not start near 0 degrees is not negative feedback, so margin_deg is left
* undefined and the deck fails where it reads it.
if abs(phase_deg[0]) lt 45
  let margin_deg = 180 + phase_at_ugf
end

* every crossing of 0 dB, so that a second one shows
let points = length(gain_db)
let above = gain_db gt 0
let changes = abs(above[1,points-1] - above[0,points-2])
let crossings = mean(changes) * (points - 1)
