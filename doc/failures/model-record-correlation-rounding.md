# Model record stopped on a correlation just past 1

A first pass of the record on two mismatch samples at slow stopped while drawing the model parts, because the correlated draw refused a correlation outside -1 to 1. With two samples the trim and corner values of a term lie exactly on a line, and rounding left the computed correlation a few parts in 10^16 above 1.

## Cause

The correlation was computed from sums of products without a bound. An exact correlation (two samples, or a corner at the trim conditions such as tt) can round past 1.

## Fix

The spread clamps the correlation to -1 to 1 after computing it. The correlated draw still refuses any correlation past 1 that it is given.
