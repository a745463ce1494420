# Model bench gave no mirror ratio for a part the trim can't bracket

With one reference unit of the mirror moved to the fuse output, the fuse leg carries 1.5 times the reference current, and the calibration read is blown even at code 15. The model bench stopped on the trim search's error and exited with 1, so signoff recorded no figure at all and the mirror ratio row could not catch the fault.

## Cause

The bench treated a trim search that does not bracket the calibration resistor like a failed simulation.

## Fix

The block figures (mirror ratio, offset, decision, wake and settle times, resistances) are printed whatever the searches find. A search that is not bracketed leaves out only the threshold figures, with its reason on stderr, so model_threshold fails for want of a figure and model_mirror_ratio fails on its value (1.5 at tt). Any other error, such as a failed simulation or an unparsed line, still exits with 1.
