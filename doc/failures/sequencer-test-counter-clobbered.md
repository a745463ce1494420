# Test harness count changed by a test body

The first run of the sequencer bench tests printed "6 passed, 1 failed" with no FAIL line.

## Cause

`tests/run.tcl` runs each check body at global level, where its own counters `passed` and `failed`
live. A body that unpacked the bench's exit status into a variable named `failed` overwrote the
count.

## Fix

The test keeps the status in `exit_status`. A check body should use no global name of the harness
(`passed`, `failed`, `misses`, `known_misses`, `root`).
