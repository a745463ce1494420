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

The MIM is removed from the reference leg, schematic and layout, since any size only adds to the difference. Without it, and still with no pin capacitance, the bench gives -13.1% at tt, -13.2% at slow and -12.8% at fast.

That bench left out the one load that `com` always carries in a read: the selected fuse pin, behind a switch of under 200 Ohm. Every other bench gives a fuse 0.2 pF on its pin, and the old MIM was sized with it, so the bench now does too, on all sixteen fuses and `cal`. On the extraction it gives +1.745% at tt, +0.826% at slow and +2.940% at fast (`signoff sim signoff/noofuse_core.toml core_caps --corner tt,slow,fast`), inside the 5% row.

A MIM of about 170 fF on `com` would have met the row without the pin (a 9.2 um square in the bench deck gave +0.4%, +1.2% and -0.1%), but in a read the pin is always there, so it would have left `com` about 13% heavier than `sense`. The balance rests on the pin load, so a chip that puts more than 0.2 pF on its fuse pins, or the fuse programming switches with their 0.15 to 0.2 pF a pin, need this bench run again.
