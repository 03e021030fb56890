# Lone vias short of metal on one side

Magic's DRC of the first bias layout flagged every lone via1 and via2 (gate exits, ring taps, strap ends) for metal1 and metal2 enclosure. The vias on long source-drain strips passed.

## Cause

A 0.26 um via1 contact meets the all-round enclosure but not the larger enclosure that the rules want on one side. On a strip the strip itself gives it; a lone via has nothing beyond its contact.

## Fix

`via1` and `via2` in layout/draw.tcl draw their metals 0.12 um longer in y than the contact.
