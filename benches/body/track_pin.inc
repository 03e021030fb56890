* track_pin body: the staircase into 10 pF alone, boost mode without the series resistor,
* around the deck's buffer xdut
.include ../buffer.inc
ven en 0 {vdd}
.include ../staircase.inc
cpin out 0 10p

.control
save v(out) v(inp)
tran 2n 28u
.include ../measure/track.ctl
print worst_mv edges
.endc
