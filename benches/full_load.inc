* panel line at out: 200 Ohm in series with 100 pF, plus 10 pF at the pin
rload out line 200
cline line 0 100p
cpin out 0 10p
