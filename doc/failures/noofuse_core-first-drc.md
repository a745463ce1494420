# noofuse_core layout: rail gap and small metal3 pads

The first drawing of the core passed LVS but not DRC.

## What failed

DRC of the core in a configuration of kind analog outside the repository gave two KLayout m1.2 errors and 22 Magic met1.2 errors (metal1 spacing under 0.14 um) at the east end of the reference leg's rails, and four KLayout m3.6 and twelve Magic met3.6 errors (metal3 area under 0.24 um²) at the strobe, cmp and comparator vdda via stacks.

## Cause

The reference leg's rails stop 0.125 um short of its cell edge, and the rail extensions to the east ring started at that edge, so a 0.125 um gap was left between the same net's metal1. Where a via3 sits on a via2, the metal3 between them is only the pads, and 0.4 um square pads have 0.16 um² of area.

## Fix

The rail extensions now start 0.55 um inside the reference leg, on its own rails, and via3 pads on metal3 are 0.5 um square. The next DRC run of the core had no errors in either deck, and LVS still matched.
