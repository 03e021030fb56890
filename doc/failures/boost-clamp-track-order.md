# Boost clamp tracks crossed by straps from both rows

## What failed

With the finger widths fixed, LVS of the boost (`signoff run signoff/boost.toml`) merged ref_up_mid, ref_down_mid and ref_down into one net.

## Cause

Straps rise from the NMOS row and drop from the PMOS row to their tracks on metal2. Where a strap from below reached a track above one that a strap from above, at the same x, reached, the two overlapped between the tracks. The reference stacks of both rows sit in the same columns with the same pitch.

## Fix

The tracks are ordered from the nets of the NMOS row alone, through those both rows share, to the nets of the PMOS row alone, so that no strap from below rises past a track that a strap from above comes down to.
