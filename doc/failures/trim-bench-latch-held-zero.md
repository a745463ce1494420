# Trim bench passed a comparator whose latch cannot reset

With the pull-up that resets the comparator's SR latch tied off (tests/faults/strongarm_latch_no_reset.patch, applied to a copy), the trim bench still trimmed both parts and printed every threshold (`signoff sim signoff/noofuse.toml trim --corner tt --samples 2 -j 2 --schematic`, exit 0, code 7 and 8). A latch that holds cmp = 1 and cannot return to 0 would misread every intact fuse that follows a blown one in a real read.

## Cause

Every decision ran from the operating point, where the latch settles with cmp = 0. A strobe that ends in 0 then never has to move the latch, and one that ends in 1 only has to set it.

## Fix

The bench now loads its deck twice, as two ngspice circuits whose only difference is a nodeset that puts the SR latch at cmp = 0 or cmp = 1. Reads alternate between the two, and each read checks that cmp starts at the held level before it judges the strobe. On the same copy the bench now stops at the first 0 read from a held 1, already in the calibration (`rcal = 2932.0 Ohm, latch holding 1: cmp disagrees with the set output that fell`), and both runs fail. tests/test_trim_latch.tcl keeps the case: the comparator as drawn resets from a held 1 on the kit's models, and the patched copy fails.
