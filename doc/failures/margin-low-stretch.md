# Low margin threshold missed the stretch 20% at fast

The stretch row for the low margin threshold (within 20% of 1.5 kOhm after trim) is missed on the schematic at fast. The CI run `signoff run signoff/noofuse.toml` (40 samples a corner) gave +27.75% at fast sample 19 with the first comparator and +21.31% at fast sample 37 after the comparator's offset drift was cut. Slow reaches -19.02%. The binding normal threshold is inside 10% at every corner.

## Cause

The trim adds or removes resistance at the bottom of the string, in fixed units. It cancels the comparator offset and the res_high_po process shift at 3 kOhm exactly, but the 1.5 kOhm tap then carries twice the relative correction it needs. At fast (res low, sheet 0.852 of nominal) the code moves up by about four steps, which puts about 460 Ohm of the corner's own ohms under a tap of 1280 Ohm, and the margin threshold lands 15.3% high on average over the 40 fast samples. Slow moves it the other way.

## Attempts

| attempt | change | low margin over 40 samples a corner | run |
|---|---|---|---|
| first cut | none | +27.75% at fast sample 19 | CI on the schematic, first comparator |
| 1 | comparator tail limited to 3 to 10 uA, cutting its offset drift | -19.02% to +21.31%, fast sample 37 | ci-2026-12-25, schematic |
| (layout) | mirror, reference leg and comparator drawn and extracted, no design change | -21.77% to +21.78%, 4 of 120 outside | ci-e2fbfca, extracted |
| 2 | margin-scaled trim map in the sequencer | -11.73% to +20.39%, 1 of 120 outside, fast sample 5 | ci-eef11fc, extracted |
| 3 | comparator offset sigma cut from 7.1 to 7.5 mV to 3.6 to 4.1 mV | -9.68% to +11.29%, met | ci-88b7714, extracted |

The map removes the sheet shift from the low tap, and the spread it leaves comes from the
comparator offset. Fast sample 5 trimmed to code 8, where the nominal part at fast trims to
code 10 (model bench in ci-eef11fc): the corner asks for three units more than code 7, and a large
offset took two of them back. The low tap needs the whole offset correction and half the sheet
correction, about half a unit below code 7, but the map gives code 8, because it takes a one-step
trim for offset alone. One and a half units of 120 Ohm at fast are 12% of 1.5 kOhm. The
model record at eef11fc (1,000 parts a corner, 40 mismatch block runs for the spreads) agreed: 9 of 1,000
parts at fast and 1 at fs_hot read past 20%, with the offset sigma at 7.1 to 7.5 mV against the
5 mV of the budget.

## Fix

The comparator's offset was the lever left. Its input pair went from 8 to 18 um2 a side and its
reset switches from 0.15 to 0.5 um long, as its own design failure note on the offset budget
explains, which brought the offset sigma under the 5 mV of the budget. With the margin map and
the smaller offset the low margin reads -9.68% to +11.29% over 120 samples (ci-88b7714), and the
model record at the same commit puts 1,000 parts a corner inside 20% at every corner, the worst at
+17.8% at fast.
