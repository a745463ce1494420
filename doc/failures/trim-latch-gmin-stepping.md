# Trim bench: latch left half way after gmin stepping

Each trim decision starts from an operating point with the comparator's SR latch holding 0 or 1, set by a `.nodeset` on its two outputs.

## What failed

Run ci-1cf6f0c, the first CI on the flat extraction of the drawn core, lost two of the 120 trim runs at tt. Samples 9 and 38 stopped in the high margin search near 6 kOhm with "latch does not hold cmp = 0 when the strobe starts", `cmp` at 0.319 and 0.771 V. Their logs show the only two "dynamic gmin stepping" operating points of all 126 runs, each at the failing decision.

## Cause

ngspice applies a nodeset only in the first iterations of the operating point. Where Newton's first attempt fails and gmin stepping takes over, the latch is free, and it can settle near its balance point. The hierarchical netlist never needed gmin stepping there, but the flat extraction did, twice.

## Fix

Each deck of the pair also puts `.ic` at 0 V on the latch side that is low (q for the deck holding 0, qb for the one holding 1). Without `uic`, ngspice holds an `.ic` node through the whole operating point and frees it when the transient starts, and 0 V needs no supply value. The trim bench at tt over 38 samples (`signoff sim signoff/noofuse.toml trim --corner tt --samples 38`) then gave every figure of the 36 samples that had passed exactly as before, and samples 9 and 38 passed.
