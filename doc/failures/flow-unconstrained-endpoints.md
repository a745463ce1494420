# Flow did not read its check_setup report

The flow wrote check_setup into its slack report, but no figure read it, so an unconstrained
endpoint failed nothing. Output hold was checked against 0 ns, not against the hold time of the
registers that catch word and done (the review of the signed-off core, minor cases).

## Cause

check_setup prints nothing when clean, and the report parser only read the slack sections.

## Fix

final_timing.tcl closes the check_setup section with an end marker, and run.tcl counts its
unconstrained endpoints into a figure, failing on a missing, unclosed or unreadable section. The
SDC holds word and done to the largest hold time of sky130_fd_sc_hd__dfxtp_1 on D in the fast
Liberty, which run.tcl reads from the file (0.0136 ns).
