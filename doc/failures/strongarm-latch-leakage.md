# strongarm leaked 75 nA in power-down

The first cut of the comparator drew 75 nA from vdda at fast (ff, 1.98 V, 85 C) with `strobe` low and both inputs at vss. The budget for power-down is 0.3 uA for the whole macro, of which the mirror's lvt rail devices take up to 0.2 uA, so the comparator alone used most of what was left.

## What was measured

A schematic transient of the comparator alone at fast, inputs and `strobe` held at 0 V, averaged over 1 to 2 us. A 0 V source in series with the tail switch read 4 pA, so the tail and the input pair were not the path. Lengthening one group of devices at a time to 0.5 um gave:

| devices lengthened | vdda current |
|---|---|
| none | 74.7 nA |
| SR latch and output driver pfets | 0.19 nA |
| output inverter pfets | 74.7 nA |
| SR latch, driver and inverter nfets | 74.6 nA |

## Cause

In power-down the SR latch holds one of `q` and `qb` low, so two 0.84/0.15 pfets are off across the full supply, and so is one side of the output driver. A 0.15 um pfet_01v8 leaks tens of nA at fast and 85 C.

## Fix

The SR latch and driver pfets are 0.5 um long. Their speed does not matter here, since the latch has the rest of the 100 ns strobe cycle to settle.
