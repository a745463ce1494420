# Read bench hung once the sequencer started a read

## What failed

The first whole-circuit read deck stopped advancing at the moment the sequencer left idle: ngspice
used a full core for minutes without reaching 600 ns of a 6 us transient. With `pd` held high
(no read) the same deck finished in a fraction of a second.

## Cause

The d_cosim wrapper gave the sequencer's 55 outputs as one 55-bit port. The Icarus shim keeps one
32-bit value pair per port, so any port wider than 32 bits is mishandled. Bisecting with a small
counter module showed the hang whenever a bit from 23 to 31 of the wide port changed, and a 64-bit
port crashed ngspice outright.

## Fix

The wrapper (`tb/noofuse_seq_cosim.sv`) splits the outputs into three ports of 22, 16 and 17 bits.
The XSPICE port list takes them in declaration order, most significant bit first, which the
fixture generator (`benches/gen_fixture.tcl`) follows.
