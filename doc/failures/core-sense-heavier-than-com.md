# sense is heavier than com in the extracted core

The comparator's inputs should see equal capacitance, so that the kick at the strobe moves `com` and `sense` alike. The reference leg carried a 0.11 pF MIM on `sense` for that, sized against the schematic `com` with a 0.2 pF fuse pin behind the selected channel.

## What failed

The core capacitance bench (`signoff sim signoff/noofuse_core.toml core_caps --corner tt`, and the same at slow and fast) measures the whole capacitance on each net in the read state at the normal tap, with no bench capacitor on the pins. On the flat extraction of the drawn core the row `input_load_match` (at most 5% either way) failed at every corner:

| corner | com (fF) | sense (fF) | mismatch |
|---|---|---|---|
| tt | 1288.5 | 1578.5 | -22.5% |
| slow | 1368.1 | 1686.7 | -23.3% |
| fast | 1206.8 | 1467.0 | -21.6% |

Before the core was drawn (drawn blocks, the core's estimated wire loads) the bench gave -21.0% at tt, so the core's own wiring is not the cause.

## Cause

At the bench's frequencies the mirror's reference output is a high impedance, so `sense` carries the whole string above the normal tap, the `top` net (88 fF of wiring) and the mirror's output junctions, besides its own 160 fF of bus. `com` carries the mirror's other output, 205 fF of spine and the selected fuse pin's inner wiring. Without the MIM `sense` is already about 175 fF heavier than `com`.

## Fix

The MIM is removed from the reference leg, schematic and layout, since any size only adds to the difference. On the extraction the bench then gives -13.1% at tt, -13.2% at slow and -12.8% at fast, still outside the row. About 170 fF more on `com` would close it. A 9.2 um square MIM from `com` to vss, added to the extracted bench deck, gave +0.4% at tt, +1.2% at slow and -0.1% at fast. That belongs to the core or the mux, so the row is listed in `signoff/pending` until then. With the bench's 0.2 pF fuse pin added, which the old MIM was sized for, the two nets now agree within 3% at every corner (+1.7% at tt, +0.8% at slow, +2.9% at fast).
