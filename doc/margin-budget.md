# Margin threshold budget

The reference string is 52 equal res_high_po units of u = 136.4 Ohm. Above the trim tap of code
0111 the low, normal and high sense taps sit 11, 22 and 44 units up, so at code K the three
thresholds are (11 + K - 7) u, (22 + K - 7) u and (44 + K - 7) u, plus the mux on-resistance that
the replica gate cancels. The calibration read finds K for the normal tap alone, and its
correction d = K - 7 is a number of units.

## Why the margins need their own code

A sheet shift s multiplies every unit by (1 + s). The calibration cancels it at the normal tap
with d u = -22 s u, in units of the shifted string. Held at the low tap, the same d removes
22 s u from a tap that only carries 11 s u of shift, so the low threshold moves by -s. The 1.5
kOhm threshold then carries the whole sheet shift with its sign reversed, which is what the
first runs showed (-19.0% to +21.3% over 40 mismatch samples a corner on the schematic in run
ci-2026-12-25, and the crossings
record at res high and res low). At the high tap, d removes only half of the 44 s u of shift.

The sequencer therefore applies d/2 at the low margin and 2d at the high margin:

| trim K | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| low margin code | 3 | 4 | 4 | 5 | 5 | 6 | 6 | 7 | 8 | 8 | 9 | 9 | 10 | 10 | 11 | 11 |
| high margin code | 0 | 0 | 0 | 0 | 1 | 3 | 5 | 7 | 9 | 11 | 13 | 15 | 15 | 15 | 15 | 15 |

The low code is 7 + (K - 7)/2 rounded away from 7, so that a part trimmed by one step keeps its
plain code, and the high code is 7 + 2(K - 7) clamped to 0 to 15. The table is written once, in
the generator `rtl/gen_trim_map.tcl`, which writes the sequencer's package and the trim bench's
table.

## What the map leaves

Each term is given as an error of the margin threshold from its target, for a part whose
calibration code differs from 0111 by d.

| source | low margin (1.5 kOhm) | high margin (6 kOhm) |
|---|---|---|
| sheet shift s | cancelled, up to the rounding below | cancelled where 2d stays inside 0 to 15 |
| rounding of d/2 for odd d | up to half a unit, 68 Ohm or 4.5% | none |
| clamping of 2d | none | the part of 2d past 0 or 15, from d = -4 and d = +5 |
| comparator offset Vos, fixed in volts | Vos/(2 I) against 1.5 kOhm, the same fraction as at the normal tap | Vos/I against 6 kOhm, half the fraction at the normal tap, of opposite sign |
| calibration quantisation (half a unit at the normal tap, 2.3%) | a quarter of a unit at most, 2.3% | one unit at most, 2.3% |
| mirror ratio error, mux against replica, temperature of the string | as at the normal tap, because each moves all taps by the same fraction | as at the normal tap |

At I = 50 uA, an offset of 1 mV is 20 Ohm, which the calibration removes at the normal tap. The
mapped low tap removes 10 Ohm of the 20 it sees and keeps 0.67% of 1.5 kOhm. The mapped high tap
removes 40 Ohm of the 20 it sees and keeps -0.33% of 6 kOhm.

The high code clamps at K = 3 and below and at K = 12 and above. The clamp leaves one unit (2.3%
of 6 kOhm) at K = 3, two units (4.5%) at K = 12 and four units (9.1%) at K = 13, all on the side
of the sheet shift. Codes 3 and 12 do occur: the crossings record found K from 3 at ff with the
resistors high and up to 12 at ss with the resistors low. The low code never clamps.
