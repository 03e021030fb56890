# Rest bench measure on an expression

The first rest deck averaged the output error with `meas tran error avg v(out) - v(inp)`. ngspice's measure takes a vector, not an expression, so the measure found nothing and signoff voided all 60 runs at tt. The fix is to build the vector with `let` first and measure that.
