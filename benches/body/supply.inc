* supply body: rejection of vdd and vdd_boost together at the pin, closed loop, full load, tap
* through 5 kOhm, around the deck's buffer xdut
.include ../buffer.inc
ven en 0 {vdd}
vin source 0 {vin}
.include ../full_load.inc

.control
save v(out) v(inp)
* both supplies carry the same 1 V of ripple
alter @vdd[acmag] = 1
alter @vboost[acmag] = 1
ac dec 40 100 100meg

let rejection = -db(v(out))
let tap = -db(v(inp))
meas ac rejection_100k find rejection at=100k
meas ac rejection_1m find rejection at=1meg
meas ac rejection_low min rejection
meas ac tap_1m find tap at=1meg
let rejection_100k_db = rejection_100k
let rejection_1m_db = rejection_1m
let rejection_lowest_db = rejection_low
let tap_1m_db = tap_1m
print rejection_100k_db rejection_1m_db rejection_lowest_db tap_1m_db

* for the datasheet's curve: frequency (Hz), rejection at the pin and at the tap (dB)
let frequency = real(frequency)
set wr_singlescale
wrdata supply.data rejection tap
.endc
