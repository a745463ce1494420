# ngspice names some breakpoint pauses as an iteration limit

The first crossings run of the new trim bench (schematic, sf, 1.62 V, -40 C, six samples) failed four samples with "doAnalyses: Too many iterations without convergence" during a decision transient.

## Cause

Each decision transient stops at a breakpoint once a set output has fallen. In these runs ngspice 45 printed the breakpoint's "condition met" line and then closed the pause with the iteration-limit note instead of "pause requested". The same command sequence replayed without the breakpoints (sample 1, fuse at 3756 Ohm) converged to the 102 ns capture point, and the run with them stopped at 10.9 ns with the decision made. So the note was the pause, not a failed analysis.

## Fix

The bench accepts either note only when the same output also reports the breakpoint's condition as met, and then judges the decision from the levels at the last point as before. A doAnalyses note with no met condition still fails the run. The rule has its own test.
