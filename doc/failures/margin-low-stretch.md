# Low margin threshold misses the stretch 20% at fast

The stretch row for the low margin threshold (within 20% of 1.5 kOhm after trim) is missed on the schematic at fast. The CI run `signoff run signoff/noofuse.toml` (40 samples a corner) gave +27.75% at fast sample 19 with the first comparator and +21.31% at fast sample 37 after the comparator's offset drift was cut. Slow reaches -19.02%. The binding normal threshold is inside 10% at every corner.

## Cause

The trim adds or removes resistance at the bottom of the string, in fixed units. It cancels the comparator offset and the res_high_po process shift at 3 kOhm exactly, but the 1.5 kOhm tap then carries twice the relative correction it needs. At fast (res low, sheet 0.852 of nominal) the code moves up by about four steps, which puts about 460 Ohm of the corner's own ohms under a tap of 1280 Ohm, and the margin threshold lands 15.3% high on average over the 40 fast samples. Slow moves it the other way.

## Fix

None yet. A proportional trim, which scales the whole string with the code, would move every tap by the same fraction. That is a change to the reference leg and the trim plan, and no attempt at it has been made yet.
