# strongarm layout: wiring offset and slow decisions

The comparator is drawn with each quad's devices in two abutted rows and the nets carried between rows in m3 tracks, with m2 stubs and columns. Its decision row asks for a correct decision within 30 ns on 2 mV of either sign, judged on the extracted netlist.

## What failed

The first layout that passed DRC and LVS decided the same way in both strobes of `signoff sim signoff/strongarm.toml strongarm_decision`, at every corner, so the bench printed no figure. Once it decided both ways, it took 36.3 ns at the slow corner, against 11.0 ns for the schematic.

## Cause

The latch nodes are very sensitive to unequal capacitance. On the schematic at typical, 1 fF added to `dn` shifts the input offset by 10 mV, and 1 fF on `outn` by 4 mV. In the first cut `strobe_b` reached the latch from one side only, so its falling edge coupled 2.0 fF into `dp` and 0.67 fF into `dn`. The track that a crossing pair used first, and columns of unequal length, added a few tenths of a fF more on one side.

The slow decisions came from wiring capacitance. Each latch node had 20 to 27 fF of it, and the coupling between `outp` and `outn` counted most, because the latch sees it twice. Removing that coupling alone from an extracted netlist took 5 ns off the slow corner.

## Fix

We now keep every coupling of `dp`, `dn`, `outp` and `outn` mirror-equal and the wiring short:

- `strobe_b` has a column on each side and tracks across the full width.
- Crossing pairs sit in palindromic slot orders fenced by vss shields, and every stub of a crossing group runs on to the group's far slot.
- Both columns of a mirrored pair span the same length.
- The nmos latch quad is the pmos quad upside down, so their B rows connect straight across one channel.
- Latch gates leave their contacts in m1 while the drains beside them use m2.
- The pair's drains and the pmos latch's sources cross between their quads' rows, with no column at all.

The offset came from a search on the extracted netlist at typical, a work script that is not in CI.

| layout | offset at tt | slow decision | wiring on dp | wiring on outp |
|---|---|---|---|---|
| first cut | no decision both ways | none | 15.9 fF | 18.1 fF |
| `strobe_b` from both sides, shields | 0.43 mV | 36.3 ns | 20.8 fF | 26.9 fF |
| short columns, quads meeting across one channel | 0.50 mV | 26.0 ns | 13.9 fF | 14.2 fF |
| crossings inside the quads | 0.35 mV | 22.4 ns | 9.8 fF | 12.2 fF |
