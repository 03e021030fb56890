# Boost clamps drawn with whole widths as finger widths

## What failed

The first layout of the boost's clamps failed `signoff run signoff/boost.toml`: 78 DRC items (licon, nsdm and psdm overlaps between devices) and LVS shorts of vss to vdd and vbn.

## Cause

The kit's generator takes w as the width of one finger. The script passed the schematic's whole widths (40 and 80 um) with nf 4 and 8, so the reference stacks were drawn 160 and 640 um wide in fingers 40 and 80 um tall, over the channel and each other. The NMOS row also assumed the pair's centre at x = 0; the generator places the pair by its corner, so its centre is near x = 33.

## Fix

Finger widths (10 um) in the script, and the lanes for pull_up_n and pull_down taken from the pair's centre as the generator returns it.
