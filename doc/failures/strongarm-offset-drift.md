# strongarm offset drifted with supply and temperature

In the first cut the comparator's tail was a 4/0.5 pfet switched fully on. The whole-circuit trim bench (`signoff run signoff/noofuse.toml`, schematic, 40 samples a corner) gave a trimmed threshold of -8.99% at slow sample 34 and +8.14% at fast, with a spread (sigma) of 2.2% at slow and 2.5% at fast against 1.3% at typical. Typical holds only the trim step, so the rest had to be a mismatch term that moves between the trim point (1.8 V, 27 C) and the corner.

## What was measured

A testbench of the comparator alone, not part of CI, finds its input offset by bisection to 0.01 mV with both inputs at 0.15 V behind 3 kOhm and 0.7 pF. It runs each mismatch seed at 1.8 V and 27 C and then at the corner's supply and temperature, with the corner's process in both runs, so the difference is the part that the trim cannot remove. Over seeds 1 to 24 (rms values):

| comparator | offset, slow | drift to slow | drift to fast | slow, 2 mV decided in |
|---|---|---|---|---|
| tail 4/0.5, first cut | 7.9 mV | 2.27 mV | 2.33 mV | 3.0 ns |
| input pair at 4 times the area | 5.7 mV | 3.59 mV | | |
| latch devices at 4 times the area | 7.6 mV | 1.36 mV | | |
| tail 1/1 | 5.3 mV | 1.57 mV | | |
| tail 0.5/2 | 4.6 mV | 0.86 mV | 0.90 mV | 11.9 ns |

The drift of the first cut, 2.3 mV, is 1.5% of the 150 mV threshold, and it was the largest random term after the trim step.

## Cause

The inputs sit near 0.15 V, so with the tail fully on the pair's sources rise close to vdda and the pair runs at about 1 V of overdrive. Its gain ahead of the latch is then near 1.5, and the latch mismatch and the pair's current-factor mismatch reach the input almost unattenuated. Both terms scale with the overdrive, which moves with supply and temperature.

## Fix

The tail is a 0.5/2 pfet that limits the current to 3 to 10 uA over the corners, so the tail node settles at 0.8 to 0.9 V and the pair runs near 0.25 V of overdrive. The decision slows to 12 ns at slow (14.5 ns with both inputs near 0.6 V), inside the 30 ns budget.

The same CI run with the new tail gave a trimmed threshold of -5.79% (slow sample 34) to +4.67% (fast sample 15), with a spread of 1.8% at slow and 1.5% at fast.
