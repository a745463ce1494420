# Crossings of the corners

The three corners of the main configuration put process, supply and temperature together in the
way that usually hurts most. We also ran each block's shortest bench at the crossings that the
specification's ranges allow, where a block can fail in a way the three corners miss. Every read
was correct and every locked limit was met at all six crossings, on the schematic and with the
mirror, the reference leg and the comparator extracted from their layouts.

| crossing | devices | supply | temperature | res_high_po and MIM |
|---|---|---|---|---|
| ss_1v98_m40 | ss | 1.98 V | -40 C | typical |
| ff_1v62_85 | ff | 1.62 V | 85 C | typical |
| sf_1v62_m40 | sf | 1.62 V | -40 C | typical |
| fs_hot | fs | 1.62 V | 85 C | typical |
| ff_rchigh_1v98_85 | ff | 1.98 V | 85 C | high |
| ss_rclow_1v62_m40 | ss | 1.62 V | -40 C | low |

## Runs

The first runs were made at commit ca4b087 by the two commands of `make crossings`, once as they stand
(drawn blocks extracted, capacitance only, the mux and the wires between blocks as schematic with
estimated loads) and once with `--schematic`. The trim bench ran six mismatch samples at each
crossing, each trimmed at 1.8 V and 27 C with the code held. The other benches ran the nominal
sample.

| run | command |
|---|---|
| crossings-extracted-blocks | `signoff sim signoff/crossings/crossings.toml mirror powerdown read --corner CROSSINGS --samples 0` |
| crossings-extracted-trim | `signoff sim signoff/crossings/crossings.toml trim --corner CROSSINGS --samples 6` |
| crossings-schematic-blocks | the first, with `--schematic` |
| crossings-schematic-trim | the second, with `--schematic` |

The comparator was resized afterwards to cut its offset. Both commands ran again on the extracted
blocks at commit 88b7714 (runs crossings-resized-blocks and crossings-resized-trim), and their
figures are in the last section.

## Read, mirror and power-down

Each cell gives the extracted figure first and the schematic figure after the slash.

| crossing | bit errors | wake to done (us) | read current (uA) | wake current error (%) | current after done (uA) | mirror error (%) | iref (V) | power-down current (uA) |
|---|---|---|---|---|---|---|---|---|
| ss_1v98_m40 | 0 / 0 | 4.95 / 4.95 | 96.3 / 95.9 | +0.08 / +0.07 | 0.0008 / 0.0007 | 0.350 / 0.348 | 0.875 / 0.875 | 0.0006 / 0.0006 |
| ff_1v62_85 | 0 / 0 | 4.95 / 4.95 | 97.3 / 96.9 | +0.05 / -0.05 | 0.017 / 0.012 | 0.305 / 0.305 | 0.740 / 0.740 | 0.014 / 0.013 |
| sf_1v62_m40 | 0 / 0 | 4.95 / 4.95 | 92.9 / 92.7 | +0.03 / -0.16 | 0.0006 / 0.0005 | 0.416 / 0.413 | 0.483 / 0.483 | 0.0004 / 0.0003 |
| fs_hot | 0 / 0 | 4.95 / 4.95 | 97.1 / 96.7 | +0.07 / -0.05 | 0.047 / 0.041 | 0.294 / 0.294 | 0.742 / 0.742 | 0.046 / 0.040 |
| ff_rchigh_1v98_85 | 0 / 0 | 4.95 / 4.95 | 100.2 / 99.6 | +0.15 / +0.06 | 0.018 / 0.013 | 0.271 / 0.271 | 1.079 / 1.079 | 0.015 / 0.014 |
| ss_rclow_1v62_m40 | 0 / 0 | 4.95 / 4.95 | 93.3 / 93.0 | -0.06 / -0.14 | 0.0006 / 0.0005 | 0.403 / 0.400 | 0.523 / 0.523 | 0.0004 / 0.0003 |

The limits are 0 bits, 6 us, 260 uA, 1%, 1 uA, 3%, 0.4 V and 1 uA. The least `iref` headroom,
0.483 V, is at sf and -40 C, where the lvt rail devices' threshold is highest and the supply
lowest. The largest leakage, 0.046 uA, is at fs and 85 C.

## Trim

Least and greatest error of each threshold over the six samples. The low, normal and high targets
are 1.5, 3 and 6 kOhm. These runs apply the trim code found at calibration to every tap.

| crossing | run | trimmed normal (%) | untrimmed normal (%) | low margin (%) | high margin (%) | codes |
|---|---|---|---|---|---|---|
| ss_1v98_m40 | extracted | -3.05 to -0.98 | -7.40 to +7.31 | -5.25 to +1.90 | -2.68 to -1.17 | 5 to 8 |
| | schematic | -2.49 to +0.55 | -5.97 to +0.35 | -3.05 to +2.49 | -2.30 to +0.35 | 7 to 8 |
| ff_1v62_85 | extracted | +0.55 to +3.28 | -3.79 to +12.15 | -1.36 to +7.73 | +1.32 to +2.69 | 5 to 8 |
| | schematic | -0.60 to +3.68 | -3.42 to +3.68 | -3.60 to +4.27 | -0.22 to +3.48 | 7 to 8 |
| sf_1v62_m40 | extracted | -3.05 to -0.79 | -7.58 to +7.52 | -5.79 to +1.51 | -2.68 to -0.79 | 5 to 8 |
| | schematic | -1.93 to +0.74 | -5.79 to +0.74 | -2.11 to +3.48 | -2.49 to +0.55 | 7 to 8 |
| fs_hot | extracted | +0.35 to +3.48 | -3.97 to +12.36 | -1.36 to +8.76 | +1.13 to +2.49 | 5 to 8 |
| | schematic | -0.60 to +4.47 | -4.16 to +3.28 | -2.68 to +9.39 | -0.03 to +3.48 | 7 to 8 |
| ff_rchigh_1v98_85 | extracted | +0.55 to +5.28 | +10.44 to +25.81 | -13.24 to -1.36 | +8.35 to +11.08 | 3 to 6 |
| | schematic | -0.60 to +4.88 | +10.02 to +16.97 | -19.49 to -3.23 | +8.55 to +9.60 | 4 to 5 |
| ss_rclow_1v62_m40 | extracted | -2.86 to -0.03 | -21.32 to -6.33 | +8.76 to +16.75 | -9.34 to -8.11 | 8 to 12 |
| | schematic | -3.79 to -0.41 | -19.80 to -13.41 | +8.35 to +14.76 | -10.37 to -7.58 | 10 to 12 |

The trimmed normal threshold stays within 5.3% of 3 kOhm everywhere, against the 20% limit and
the 10% stretch row. No search failed. The fs, 1.62 V, 85 C case, where the bench had read a
decision that the comparator had not yet made, now decides within the strobe in every sample.

The margin taps keep the res_high_po shift with its sign reversed, because the trim adds whole
units at the bottom of the string: with resistors high the low margin reads up to 19.5% low on
the schematic, and with resistors low up to 16.8% high extracted. Both stay inside the stretch
rows' 20%, but with little room. The margin-scaled trim map of the sequencer is meant to remove
this.

With the blocks extracted, the spread of the untrimmed threshold over the same six samples is
wider (sigma 5.7 to 6.0% against 2.3 to 2.5% on the schematic), and the trim codes spread from 5
to 8 instead of 7 to 8. Six samples are too few to compare spreads. Over twelve samples at tt the
comparator's offset sigma is 6.3 mV on the schematic and 7.5 mV extracted, and the mirror ratio's
sigma is 0.90% on both (`signoff sim` of the model record's mismatch block run, `--samples 12`,
with and without `--schematic`). The trim takes the offset out, and the trimmed spread is about
the same on both.

## Cases kept as rows

The fs, 1.62 V, 85 C crossing, where the comparator is slowest near the low tap, is kept in the
main configuration as the corner `fs_hot`. It holds the trimmed normal threshold at six samples
as a binding project row and the low margin as a stretch row, and every row without corners of
its own runs there too. No other crossing needed a mend or a row.

## After the comparator's resize

At commit 88b7714 the comparator's input pair is 18 um2 a side and its reset switches 0.5 um long,
which cut its offset sigma from about 7 mV to about 4 mV, and the sequencer maps the trim code per
margin. Every read was still correct at all six crossings, and every block figure stayed within
its limit.

| crossing | bit errors | read current (uA) | wake current error (%) | current after done (uA) | mirror error (%) | iref (V) | power-down current (uA) |
|---|---|---|---|---|---|---|---|
| ss_1v98_m40 | 0 | 96.9 | -0.16 | 0.0009 | 0.350 | 0.875 | 0.0006 |
| ff_1v62_85 | 0 | 98.2 | -0.11 | 0.017 | 0.305 | 0.740 | 0.014 |
| sf_1v62_m40 | 0 | 93.2 | -0.08 | 0.0007 | 0.416 | 0.483 | 0.0004 |
| fs_hot | 0 | 97.8 | -0.13 | 0.047 | 0.294 | 0.742 | 0.045 |
| ff_rchigh_1v98_85 | 0 | 101.6 | -0.07 | 0.018 | 0.271 | 1.079 | 0.015 |
| ss_rclow_1v62_m40 | 0 | 93.6 | -0.28 | 0.0007 | 0.403 | 0.523 | 0.0004 |

Wake to done was 4.95 us everywhere. The trim figures below are over the same six samples, with
the margin codes mapped as the sequencer applies them.

| crossing | trimmed normal (%) | untrimmed normal (%) | low margin (%) | high margin (%) | codes |
|---|---|---|---|---|---|
| ss_1v98_m40 | -3.23 to +0.35 | -4.52 to +1.32 | -3.05 to +3.68 | -5.07 to +2.30 | 6 to 8 |
| ff_1v62_85 | -0.03 to +3.88 | -0.79 to +5.68 | -1.17 to +5.68 | -0.98 to +5.88 | 6 to 8 |
| sf_1v62_m40 | -3.23 to +0.35 | -4.71 to +1.13 | -3.05 to +3.28 | -4.89 to +2.49 | 6 to 8 |
| fs_hot | -0.22 to +3.68 | -0.98 to +5.68 | -1.36 to +6.49 | -1.17 to +5.48 | 6 to 8 |
| ff_rchigh_1v98_85 | +0.74 to +4.27 | +13.23 to +19.24 | -3.42 to +4.07 | -0.22 to +5.28 | 4 to 5 |
| ss_rclow_1v62_m40 | -3.97 to -0.79 | -18.56 to -12.41 | -7.58 to +7.31 | -3.42 to -0.03 | 10 to 11 |

The margin taps no longer carry the sheet shift: with resistors high the low margin now reads
-3.4% to +4.1% where it had read down to -13.2% extracted (-19.5% on the schematic), and with
resistors low -7.6% to +7.3% where it had read up to +16.8% extracted. The untrimmed spread over the six samples is back to about 2%, as on the schematic
before.
