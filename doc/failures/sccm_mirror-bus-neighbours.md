# sccm_mirror layout: output buses with different neighbours

The two output buses were drawn equal in metal, length and vias, but `out_ref` ran beside the vss rail and `out_fuse` beside the array.

## What failed

`signoff extract signoff/sccm_mirror.toml` gave these couplings (capacitance only, fF):

| net | gate | vss | vdda |
|---|---|---|---|
| out_fuse | 24.79 | 1.39 | 7.88 |
| out_ref | 23.21 | 4.23 | 6.61 |

The vss couplings differ by a factor of three, and the gate couplings by 6.8%.

## Cause

A metal3 bus couples to whatever lies beside and below it over a few microns. Below `out_fuse` was the substrate near the n-well edge and the array's lower gate contacts, and below `out_ref` was the substrate next to the vss rail.

## Fix

The pair now lies over a vss metal1 plate that joins the rail, with a metal3 vss line 0.4 um outside each bus, and the two lines are joined past the bus ends. The same extraction now gives:

| net | gate | vss | vdda |
|---|---|---|---|
| out_fuse | 23.20 | 10.61 | 6.33 |
| out_ref | 23.18 | 10.73 | 6.33 |

The first drawing put the plate 0.235 um from the n-well tap's metal1. Because the plate and rail together are wider than 3 um, that broke the wide-metal spacing (KLayout m1.3ab, Magic met1.3b, both 0.28 um). The plate now stops 0.335 um short of the tap, and `signoff run signoff/sccm_mirror.toml` passes DRC, LVS, its row and its planted fault.
