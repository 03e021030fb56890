# Top-level vias partly over the boost's own

## What failed

After the boost gained its clamps, Magic's check of the drawn top (`make build/gds/arnica_slew.gds`) reported "This layer can't abut or partially overlap between subcells" at the boost's pull_up_n, pull_down and vss ports.

## Cause

The top level stacks vias of 0.5 um on each port's centre. The boost's new links from those ports to the clamps put vias of 0.26 um on the same centres.

## Fix

Each link leaves its port's metal1 away from the port's centre: pull_up_n 2 um down its gate column, pull_down 1.2 um up its column, vss 1.2 um up a metal1 stub.
