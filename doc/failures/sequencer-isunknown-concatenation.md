# Known selects reported as unknown by $isunknown in Icarus

In the first runs of the self-checking sequencer bench, a stand-in comparator answered `x` at every
strobe from about 733 us on, and the bench's unknown-output check fired while every output printed as
0 or 1. The selects at those strobes were legal and one-hot.

## Cause

Icarus Verilog 13 sometimes returns 1 from `$isunknown` on a concatenation of known vectors, for
example `{sel, trim_sel, margin_sel}` with `sel` one-hot, `trim_sel` at 16'h8000 and `margin_sel`
at 3'b100. The same vectors passed one at a time return 0, and the result for the same
concatenation can differ between two calls at the same time step. The error is not reported by the
simulator.

## Fix

The sequencer benches find unknown bits by reduction (`(^{...}) === 1'bx`) or bit by bit, and call
`$isunknown` on no concatenation. The core model already tests its selects bit by bit.
