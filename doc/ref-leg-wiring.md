# Reference leg wiring

Every bench in CI runs the reference leg on Magic's capacitance-only extraction, which leaves out
the resistance of its wires. The 50 uA that the mirror feeds into `top` returns to vss through the
selected trim gate and a metal3 vss bus along the string, about 258 um long, so the drop on that
bus adds to the threshold. We bound it with one run that extracts resistance too.

## Run

`make ref-leg-wiring` runs the bench `benches/ref_leg_wiring.tcl` twice at tt, slow and fast: in
`signoff/records/ref_leg_wiring.toml` on the capacitance-only extraction (as CI uses it), and in
`signoff/records/ref_leg_rc.toml` with `parasitics = "rc"`. The bench feeds `top` with 50 uA, selects
the normal tap, and takes an operating point at trim codes 0, 7 and 15. It prints the normal tap
and `top` as resistances to vss and, with resistance extracted, the highest level on any piece of
the leg's vss net. The figures below are from that target at commit d3c5de7.

## Figures

| figure | code 0 | code 7 | code 15 |
|---|---|---|---|
| normal tap, capacitance only, tt | 2089.3 Ohm | 3046.6 Ohm | 4140.7 Ohm |
| normal tap, resistance extracted, tt | 2214.1 Ohm | 3211.1 Ohm | 4348.5 Ohm |
| highest level on the vss bus, tt | 1.542 mV | 1.622 mV | 1.681 mV |
| highest level on the vss bus, slow and fast | 1.542 and 1.544 mV | 1.622 and 1.623 mV | 1.681 and 1.683 mV |

The trim step is 136.8 Ohm on the capacitance-only extraction at tt and 142.2 to 142.4 Ohm with
resistance extracted.

## What it shows

The vss bus drops at most 1.68 mV at 50 uA, about 34 Ohm at its far end. This is 1.1% of the
150 mV at the normal tap, and it changes by only 0.14 mV (0.09%) from code 0 to code 15, because
every trim gate returns to the same bus. A constant series term like this is taken out by the trim
at 1.8 V and 27 C, as the sheet shift is, so the bus is not a threshold error in itself.

The larger term is elsewhere. With resistance extracted each unit of the string reads 4.1% higher
(5.5 Ohm a unit), from the pieces of contact and local interconnect at its two ends, so the normal
tap at code 7 gains 164.5 Ohm (5.4%). It is the same in every unit, so the tap ratios and the
uniform trim step hold, and the trim takes it out at 27 C. Magic's extraction gives these pieces
no temperature coefficient, so this run does not tell how much of the 5.4% moves over -40 to 85 C.
It also does not tell whether part of it repeats the contact resistance that the kit's res_high_po
model already holds in its head term. The fuse side has no such term until the mux and the core
are drawn, so the same check belongs on the drawn core, where both legs carry their wiring.
