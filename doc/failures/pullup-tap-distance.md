# Pull-up rows too far from an n-tap

The first amplifier layout drew the class-A pull-up as one array of 11 rows of 15 fingers (4/8 um) inside a single guard ring, 58 um tall. Magic's rules in `signoff run signoff/amplifier.toml -j 2 --only drc,lvs` flagged 84 places where p-diffusion lay more than 15 um from an n-tap (LU.3), all in the middle rows, and the generator warned that m may need to be reduced.

Cause: a generated array has no tap but its guard ring, so rows deeper than about 15 um inside the ring have no tap in reach.

Fix: the pull-up is now three arrays of 4, 4 and 3 rows whose rings share their long sides, which keeps every row within 12 um of a tap. Where two rings meet, each ring's metal1 side stops 0.025 um short of the shared corner, and the 0.05 um gap failed metal1 spacing (met1.2), so the script patches metal1 across each joint.
