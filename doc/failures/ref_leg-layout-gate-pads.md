# ref_leg layout: isolated gate pads under minimum metal area

The replica gate in the reference leg is drawn once as the Magic cell `ref_leg_gate` and placed 33 times. Its switch is a 2 x 10 um nfet_01v8 at 0.15 um from the kit generator, with the shared drain as `com`, and a 2 um pfet beside it. The inverter devices come from the same generator.

## What failed

The first full DRC of the drawn leg (`signoff run signoff/ref_leg.toml --only drc`) failed on every placed gate:

| rule | deck | count |
|---|---|---|
| met1.6, metal1 area under 0.083 um2 | Magic | 297 |
| m1.6, the same rule | KLayout | 99 |
| met2.5 - met2.4, metal2 around via1 | Magic | 330 |
| m2.5, metal2 around via1 on two adjacent edges | KLayout | 99 |

## Cause

When fingers are shorter than 0.26 um, the kit generator forces the gate contacts of a multi-finger device to alternate, so the switch gets one gate pad at the bottom and one at the top. We join the two fingers with poly at both ends and wire `sel` to the bottom pad only. The top pad is then a metal1 island of 0.067 um2. The inverter pfet and nfet share their gate through li, which leaves two more such pads. The metal2 errors came from via1 cuts drawn flush with the end of a metal2 wire.

## Fix

The three unused pads are widened to at least 0.11 um2 of metal1, and metal2 is drawn past every via1 by at least 0.03 um on two opposite sides. The next run had no DRC error. When the fuse mux is drawn, its channel should reuse this cell, which keeps it an exact copy of the replica and carries the fix over.
