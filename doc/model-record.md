# Model record

The real-number model of the core is cheap enough to run where the transistors are not: over all
sixteen trim codes at every corner, and over 1,000 parts a corner. `make model-record` makes the
model's block runs at each corner of the main configuration (nominal, then 40 fixed-seed mismatch
samples on the extracted mirror, reference leg and comparator with the schematic mux), draws
1,000 parts from the measured spreads (fixed seed, independent Gaussian terms for the mirror
ratio, the comparator offset and each tap ratio), trims each part at 1.8 V and 27 C as the trim
bench does, and reads its three thresholds at the corner with the margin codes mapped as the
sequencer applies them.

Every figure below comes from the model, in run `make model-record` at commit eef11fc
(`tclsh model/record.tcl build/model_record`).

## Trimmed thresholds of 1,000 parts a corner

| corner | tap | least | greatest | mean | sigma | outside 10% | outside 20% |
|---|---|---|---|---|---|---|---|
| tt | normal | -2.27% | +2.30% | +0.07% | 1.29% | 0 | 0 |
| tt | low | -13.58% | +15.95% | +0.26% | 4.30% | 39 | 0 |
| tt | high | -8.57% | +8.04% | +0.02% | 2.83% | 0 | 0 |
| slow | normal | -4.87% | +2.13% | -1.44% | 1.57% | 0 | 0 |
| slow | low | -19.27% | +16.49% | -3.13% | 5.82% | 130 | 0 |
| slow | high | -5.72% | +6.96% | -1.24% | 2.20% | 0 | 0 |
| fast | normal | -1.70% | +5.49% | +1.59% | 1.32% | 0 | 0 |
| fast | low | -13.39% | +23.41% | +4.10% | 6.32% | 167 | 9 |
| fast | high | -7.46% | +5.01% | +0.72% | 2.06% | 0 | 0 |
| fs_hot | normal | -1.34% | +4.92% | +1.84% | 1.37% | 0 | 0 |
| fs_hot | low | -13.35% | +20.78% | +2.56% | 4.79% | 70 | 1 |
| fs_hot | high | -7.11% | +9.79% | +1.52% | 2.84% | 0 | 0 |

Every part trimmed inside the code range. The normal threshold stays inside the 10% stretch row
everywhere. The low margin fails the 20% stretch row in 9 parts at fast and 1 at fs_hot, the same
failure that CI shows once in 120 transistor samples. Its spread (sigma 4.3 to 6.3%) is the
comparator offset, whose sigma the block runs put at 7.1 to 7.5 mV at the normal tap, against the
5 mV of the budget.

## Nominal part against trim code

The nominal part trims to code 7 at tt and fs_hot, 4 at slow and 10 at fast. At those codes the
margin map brings the taps in as follows.

| corner | code | low, mapped | low, plain code | high, mapped | high, plain code |
|---|---|---|---|---|---|
| tt | 7 | +0.47% | +0.47% | +0.15% | +0.15% |
| slow | 4 | -8.10% (code 5) | -18.11% | -4.15% (code 1) | +3.38% |
| fast | 10 | +4.87% (code 9) | +12.87% | +0.32% (code 13) | -5.70% |
| fs_hot | 7 | +2.87% | +2.87% | +1.72% | +1.72% |

The full sweep, every code at every corner in ohms and percent, is in the record's
`record.txt`, and `doc/model-threshold-vs-code.png` draws it.

## Mismatch terms

Sigma over the 40 samples of the block runs, at the corner.

| corner | mirror ratio | offset at the normal tap | low tap ratio | high tap ratio |
|---|---|---|---|---|
| tt | 0.83% | 7.26 mV | 0.18% | 0.21% |
| slow | 1.07% | 7.13 mV | 0.18% | 0.21% |
| fast | 0.69% | 7.55 mV | 0.18% | 0.21% |
| fs_hot | 0.64% | 7.49 mV | 0.17% | 0.21% |

The correlation of each term between the trim point (1.8 V, 27 C) and the corner is 0.99 or more,
so nearly all of it trims out at the normal tap.
