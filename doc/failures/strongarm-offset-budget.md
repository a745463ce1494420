# strongarm offset over its 5 mV budget

The comparator's input offset sigma is budgeted at 5 mV, so that the trim range covers it and the low margin tap keeps its share of the correction. With the input networks in place it was 5.5 to 6.2 mV on the schematic, and the stretch row margin_low_trimmed missed at its largest-offset samples.

## What was measured

`benches/strongarm_offset.tcl` finds the offset by bisection to 0.01 mV, with both inputs at 0.15 V behind 3 kOhm and the strobe through a kit buffer. Each decision is read from the set outputs within one strobe, as in the trim bench. It runs each sample at 1.8 V and 27 C and then at the corner's supply and temperature, with the corner's process in both runs, and prints the offset at the corner (`offset_mv`), at the trim point (`offset_trim_mv`) and the difference (`offset_drift_mv`), which the trim cannot remove. Every figure below is the sigma over samples 1 to 40 at each corner, from `signoff sim` of a working configuration that includes `signoff/strongarm.toml` and adds this bench as a command (`signoff sim CONFIG strongarm_offset --schematic --samples 40 --corner tt,slow,fast`). The decision time is `signoff sim signoff/strongarm.toml strongarm_decision --schematic` at slow, with the sizes of the row.

The kit models MOS mismatch as a threshold shift scaled by 1/sqrt(WL), the MIM capacitor as an area term and res_high_po as a sheet term. To split the offset, one group of devices at a time kept its mismatch while every other device was given `mult=1e12`, which leaves the devices alone and only divides their mismatch term. The draws stay with their devices, so the per-sample offsets of the groups add up to the full offset within 0.02 mV rms at tt and slow and 0.42 mV at fast.

| group with mismatch, first cut sizes | tt | slow | fast | drift to fast |
|---|---|---|---|---|
| all devices | 5.54 mV | 5.11 mV | 6.16 mV | 2.55 mV |
| input pair | 4.09 mV | 4.27 mV | 3.92 mV | 0.17 mV |
| latch quads | 2.09 mV | 1.40 mV | 3.01 mV | 0.69 mV |
| four reset switches | 0.36 mV | | 2.13 mV | 2.31 mV |
| input resistors and MIM capacitors | 0.004 mV | 0.005 mV | 0.13 mV | 0.13 mV |
| none | 0.002 mV | 0.003 mV | 0.15 mV | 0.15 mV |

The fast figure without any mismatch, 0.15 mV, is the bench's own scatter at that corner, so the input networks add nothing that can be seen. The output inverters, the SR latch, the driver, the tail and the strobe inverter together stayed under 0.1 mV.

| input pair | tail | resets | tt | slow | fast | drift to slow | drift to fast | slow decision |
|---|---|---|---|---|---|---|---|---|
| lvt 4/1, first cut | 0.5/2 | 0.42/0.15 | 5.54 mV | 5.11 mV | 6.16 mV | 0.76 mV | 2.55 mV | 11.0 ns |
| pfet_01v8 4/1 | 0.5/2 | 0.42/0.15 | 3.18 mV | 3.14 mV | 3.61 mV | 0.20 mV | 0.77 mV | 17.6 ns |
| pfet_01v8 4/1 | 0.5/2 | 0.42/0.5 | 3.20 mV | 3.14 mV | 3.30 mV | 0.14 mV | 0.18 mV | 18.2 ns |
| lvt 4/2 | 0.5/2 | 0.42/0.15 | 4.15 mV | 3.74 mV | 4.89 mV | 0.72 mV | 2.33 mV | 13.7 ns |
| lvt 8/1 | 0.5/2 | 0.42/0.15 | 4.02 mV | 3.66 mV | 4.52 mV | 0.54 mV | 1.77 mV | 13.1 ns |
| lvt 6/2 | 0.5/2 | 0.42/0.15 | 3.42 mV | 3.05 mV | 3.81 mV | 0.57 mV | 1.74 mV | 14.2 ns |
| lvt 4/2 | 0.5/2 | 0.42/0.5 | 3.83 mV | 3.62 mV | 4.21 mV | 0.41 mV | 0.61 mV | 13.8 ns |
| lvt 8/1 | 0.5/2 | 0.42/0.5 | 3.77 mV | 3.59 mV | 4.13 mV | 0.31 mV | 0.49 mV | 13.2 ns |
| lvt 6/1.5 | 0.5/2 | 0.42/0.5 | 3.54 mV | 3.35 mV | 3.86 mV | 0.35 mV | 0.44 mV | 13.2 ns |
| lvt 6/1.5, chosen | 0.6/2 | 0.42/0.5 | 3.57 mV | 3.36 mV | 3.90 mV | 0.36 mV | 0.46 mV | 12.2 ns |

Each pair device is one of four, two a side. Drawn, the lvt 6/1.5 pair with the 0.5/2 tail decided in 26.1 ns at slow, and the chosen sizes in 24.2 ns (`signoff run signoff/strongarm.toml`, extracted).

## Cause

The pair is lvt, whose threshold mismatch in the kit is 10.9 mV um against 5.9 mV um for pfet_01v8, and at 8 um2 a side it made most of the offset. The latch comes next, referred through the pair's gain. The input networks are not a term, since the kit gives the pair no gate capacitance mismatch and the MIM and resistor terms are far too small to show.

The reset switches were a second, hidden term. At 0.15 um their leakage at fast and 85 C pulls on `outp` and `outn` while the latch integrates, and their threshold mismatch makes that pull unequal. The offset at fast moved by up to 6 mV from the trim point, which made the drift to fast three times that to slow.

A pfet_01v8 pair halves the offset, but at slow and cold its threshold pushes the tail node to 1.36 V, the tail leaves saturation and the current falls by half, so it decided in 17.6 ns on the schematic, which would be well over 30 ns drawn.

## Fix

The pair stays lvt at 6/1.5, 18 um2 a side, and the four reset switches are 0.5 um long. The tail is 0.6/2 in place of 0.5/2, which wins back 1 ns at slow and leaves the offset as it was. On the schematic the offset sigma is 3.6 mV at tt, 3.4 mV at slow and 3.9 mV at fast, and the drift falls from 0.76 to 0.36 mV to slow and from 2.55 to 0.46 mV to fast.

On the extracted layout the same bench gives 3.8 mV at tt, 3.6 mV at slow and 4.1 mV at fast, with a drift of 0.68 mV to slow and 0.60 mV to fast. Extraction renumbers the devices, so the samples draw differently from the schematic's. The old layout was not run through this bench extracted. In the whole circuit with the drawn blocks, `signoff sim signoff/noofuse.toml trim --corner fast --samples 6` gave a low margin error of -1.9% to +8.3%.
