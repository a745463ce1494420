# Sequencer bench took its expectations from the design

With the package's low code for trim 14 corrupted to 3, the sequencer bench still gave no failure,
because it computed the expected trim selects with the same package functions. It also accepted a
first strobe 12 cycles after apd fell where the design gives 13, and passed with WAKE_LAST at 10
(the review of the signed-off core, minor cases).

## Cause

The expected codes came from noofuse_pkg, and the wake check was a lower bound of 12 cycles.

## Fix

The bench computes the mapped codes from their rule (low: 7 + (K - 7)/2 rounded away from 7, high:
7 + 2(K - 7) clamped to 0..15) and requires strobe n exactly 13 + 2n cycles after apd falls.
tests/test_sequencer_bench.tcl applies tests/faults/trim_map_low_code.patch and
tests/faults/sequencer_short_wake.patch to copies, and each is now caught by its own check.
