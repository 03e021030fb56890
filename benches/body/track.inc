* track body: the staircase into the full load, error 1.5 us after each edge, around the deck's buffer xdut
.include ../buffer.inc
ven en 0 {vdd}
.include ../staircase.inc
.include ../full_load.inc

.control
save v(out) v(inp)
tran 2n 28u
.include ../measure/track.ctl
print worst_mv edges
.endc
