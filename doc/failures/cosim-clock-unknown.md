# Sequencer counted the wake in the wrong number of cycles under d_cosim

## What failed

In the first cosimulation the first strobe came three cycles early and `done` rose after 36
cycles instead of 47, while the same RTL in a plain Icarus bench gave the planned sequence.

## Cause

The input `adc_bridge` had separate low and high thresholds (0.6 and 1.2 V). During each 1 ns clock
edge one time point fell between them, and the bridge passed an unknown. Verilog counts both 0 to x
and x to 1 as rising edges, so some clock edges were counted twice.

## Fix

The input bridges use one threshold at half of `vccd`, so a logic input never passes through an
unknown state. The directed sequencer bench keeps every input at a known level for the same reason.
