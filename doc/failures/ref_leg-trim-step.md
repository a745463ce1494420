# ref_leg trim step is 136.4 Ohm instead of 135 Ohm

The reference string is one row of 52 identical res_high_po units (5.73 um wide, 1.125 um long). Each trim step is one unit, and the low, normal and high taps sit 11, 22 and 44 units above trim7. A unit is 136.4 Ohm at 325 Ohm/sq with its heads, so the step is 4.55% of 3 kOhm where the plan asks for 135 Ohm (4.5%).

## What was measured

A schematic DC testbench of fuse_mux and ref_leg, fed from two ideal 50 uA sources in place of the mirror, sweeps the fuse on channel 0 until `com` equals `sense`. At typical the normal threshold is:

| code | measured (Ohm) | 3000 + (K - 7) x 135 (Ohm) |
|---|---|---|
| 0 | 2044.8 | 2055 |
| 7 | 2998.8 | 3000 |
| 15 | 4088.9 | 4080 |

The step is 136.2 to 136.3 Ohm at typical, 151.2 to 151.4 Ohm at slow and 120.0 Ohm at fast.

## Cause

135 Ohm and 1500 Ohm have no common divisor above 15 Ohm, so a string of identical units cannot give both a 135 Ohm step and taps at exactly 1.5, 3 and 6 kOhm above trim7. We kept the taps exact at code 7 and let the step grow by 1%.

## Effect and fix

The trim range grows to -31.8% and +36.4% around code 0111, which only adds to the range the res low corner needs. Half a step is 2.27% of 3 kOhm instead of 2.25%. No fix is planned. If the 135 Ohm step is ever required exactly, 1.10 um long units give it, and then every tap is 1% low at code 7, which the trim takes out.
