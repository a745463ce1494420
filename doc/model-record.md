# Model record

The real-number model of the core is cheap enough to run where the transistors are not: over all
sixteen trim codes at every corner, and over 1,000 parts a corner. `make model-record` makes the
model's block runs at each corner of the main configuration (nominal, then 40 fixed-seed mismatch
samples on the extracted mirror, reference leg and comparator with the schematic mux), draws
1,000 parts from the measured spreads (fixed seed, independent Gaussian terms for the mirror
ratio, the comparator offset and each tap ratio), trims each part at 1.8 V and 27 C as the trim
bench does, and reads its three thresholds at the corner with the margin codes mapped as the
sequencer applies them.

Every figure below comes from the model, in run `make model-record` at commit 88b7714
(`tclsh model/record.tcl build/model_record`), after the comparator's offset was cut to its
budget.

## Trimmed thresholds of 1,000 parts a corner

| corner | tap | least | greatest | mean | sigma | outside 10% | outside 20% |
|---|---|---|---|---|---|---|---|
| tt | normal | -2.26% | +2.34% | +0.06% | 1.34% | 0 | 0 |
| tt | low | -6.36% | +9.99% | +0.24% | 2.91% | 0 | 0 |
| tt | high | -5.74% | +4.99% | +0.00% | 1.91% | 0 | 0 |
| slow | normal | -4.61% | +2.08% | -1.50% | 1.48% | 0 | 0 |
| slow | low | -12.88% | +10.33% | -3.31% | 3.28% | 9 | 0 |
| slow | high | -5.62% | +3.76% | -1.67% | 1.84% | 0 | 0 |
| fast | normal | -0.95% | +4.73% | +1.67% | 1.19% | 0 | 0 |
| fast | low | -7.39% | +17.84% | +4.41% | 4.49% | 112 | 0 |
| fast | high | -4.66% | +4.97% | +1.43% | 1.63% | 0 | 0 |
| fs_hot | normal | -0.98% | +4.48% | +1.74% | 1.38% | 0 | 0 |
| fs_hot | low | -5.15% | +15.13% | +2.30% | 3.16% | 6 | 0 |
| fs_hot | high | -4.32% | +6.79% | +1.45% | 1.98% | 0 | 0 |

Every part trimmed inside the code range, and every threshold of every part is inside the 20% of
the stretch rows. The normal threshold stays inside 10% everywhere. The low margin keeps the
widest spread (sigma 2.9 to 4.5%), because it carries half of the comparator offset's correction,
and at fast 112 parts sit between 10% and 20%. Before the comparator was resized (the same record
at commit eef11fc, offset sigma 7.1 to 7.5 mV), the low margin reached +23.4% at fast, with 9 of
1,000 parts past 20% there and 1 at fs_hot.

## Nominal part against trim code

The nominal part trims to code 7 at tt and fs_hot, 4 at slow and 10 at fast. At those codes the
margin map brings the taps in as follows.

| corner | code | low, mapped | low, plain code | high, mapped | high, plain code |
|---|---|---|---|---|---|
| tt | 7 | +0.60% | +0.60% | +0.17% | +0.17% |
| slow | 4 | -8.16% (code 5) | -18.18% | -4.16% (code 1) | +3.38% |
| fast | 10 | +4.83% (code 9) | +12.82% | +0.32% (code 13) | -5.69% |
| fs_hot | 7 | +2.81% | +2.81% | +1.72% | +1.72% |

The full sweep, every code at every corner in ohms and percent, is in the record's
`record.txt`, and `doc/model-threshold-vs-code.png` draws it.

## Mismatch terms

Sigma over the 40 samples of the block runs, at the corner.

| corner | mirror ratio | offset at the normal tap | low tap ratio | high tap ratio |
|---|---|---|---|---|
| tt | 0.83% | 3.78 mV | 0.18% | 0.21% |
| slow | 1.07% | 3.56 mV | 0.18% | 0.21% |
| fast | 0.69% | 4.11 mV | 0.18% | 0.21% |
| fs_hot | 0.64% | 4.23 mV | 0.17% | 0.21% |

The correlation of each term between the trim point (1.8 V, 27 C) and the corner is 0.98 or more,
so nearly all of it trims out at the normal tap.
