# Trim bench took the latch's held state as a decision

The trim bench read `cmp` 18 ns after the strobe edge and took any level near a rail as the comparator's decision. At fs, 1.62 V and 85 C the StrongARM needs 18.5 to 20.5 ns near the low tap, because its outputs rise only to the tail node (about 1.0 V) until regeneration completes. The bench then read the state that the SR latch still held from the last strobe or from the operating point. A six-sample trim run at that corner (Review of the first read path, failing case 1) failed the low-margin bisection in two samples and reported +25.8% and +27.3% in two others, while the same samples decide correctly by 20.5 ns.

## Cause

The SR latch holds `cmp` at a rail between strobes, so a level on `cmp` says nothing about the strobe being read. A decision equal to the held state leaves no edge either.

## Fix

A decision now counts only if it was made in the strobe being read. Strobe is still high where the sequencer captures `cmp`, so the bench requires exactly one of the comparator's set outputs (`setp_b`, `setn_b`) low there, the other high and `cmp` agreeing, and fails the run with the three levels otherwise. Each transient stops at a breakpoint once that state is reached, because the latch then holds it to the capture point at 102 ns. A strobe that never reaches it runs to the capture point and fails. The rule and the breakpoint handling are in the bench library with their own tests (a stand-in latch that sets, resets, repeats the held state, never flips, flips late and disagrees with `cmp`).

The same six samples at fs, 1.62 V and 85 C, rerun with the new rule on the schematic (`make crossings`, see the crossings record), gave margin-low errors of -2.68% to +9.39% with no failed search.
