# Clearance bench voided by a vector of the wrong plot

## What failed

The first clearance deck printed the rest difference together with the thresholds, after the dc sweep. signoff voided the run at tt (vin = 1.5 V) with "vector rest_mv is not available or has zero length", so no clearance was printed.

## Cause

Each analysis opens a plot of its own, and `let` puts a vector in the plot that is current. After the sweep the current plot is the dc one, so the vectors built from the transient are reached only by their plot's name (tran1.rest_late).

## Fix

The rest figures are printed before the loop is opened, and the rest difference is copied into the dc plot as `let rest_difference = tran1.rest_late` ahead of benches/measure/clearance.ctl. The fragment's tests show that a missing rest_difference fails the run rather than leaving a stale number.
