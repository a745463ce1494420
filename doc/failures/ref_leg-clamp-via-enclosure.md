# ref_leg layout: apd via without metal2 enclosure

The `sense` clamp was first drawn with its `apd` gate reached by a metal2 wire exactly as wide as the via1 cut at the gate pad.

## What failed

`signoff run signoff/ref_leg.toml` failed DRC with one KLayout m2.5 error (metal2 enclosure of via1 on two adjacent edges, 0.085 um) and four Magic met2.5 - met2.4 errors, all at the clamp's gate via. LVS and the tap-ratio row passed.

## Cause

The replica gates land their `sel` via on a wide metal2 bar, and the clamp had copied the via and the wire but not the bar.

## Fix

A metal2 pad 0.42 um wide, as on the gates' `sel` bar, now surrounds the via. The next run of the same configuration passed DRC, LVS and its row.
