* supplies, bias reference and source impedance shared by the buffer benches; each deck drives en itself
vdd vdd 0 {vdd}
vboost vdd_boost 0 {vdd}
vboost_return vss_boost 0 0
iref vdd ibias 10u
rref vdd ibias 5meg
rsource source inp 5k
