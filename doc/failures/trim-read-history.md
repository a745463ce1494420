# Trim decisions that depend on the reads before them

## What failed

Comparing the new trim search with the old one on five samples at each corner (trim bench cost
note, Old and new thresholds), three of sixty thresholds differed by more than the 0.2%
resolution, the largest by 0.46% (fast sample 1, low margin). Every trim code agreed.

## What we found

On that part, searched to 0.02% with the latch held at 0, the threshold was 1697.06 Ohm from a
1600 to 1800 Ohm bracket and 1689.97 Ohm from a 1680 to 1700 Ohm bracket, while a scan upward in
2 Ohm steps put it between 1694 and 1696 Ohm. The old procedures gave 1689.18 Ohm. Sparse in
place of KLU, no latch nodeset, a 0.1 ns step limit, and reltol at 1e-4 or 1e-5 changed none of
these. So a decision within about 0.4% of the threshold depends on the reads made before it in
the same ngspice session, in the old bench as in the new.

## Cause and fix

Not found. Each decision is a transient from its own operating point after an `alter`, and what
carries over from the previous read is not known. No fix is made. The effect is at most about
0.4% in the runs above, against limits of 10% and 20%, and the trim bench cost note says that the
trimmed figures are good to about half a percent.
