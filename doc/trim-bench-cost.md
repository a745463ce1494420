# Trim bench cost

The trim bench trims one part at 1.8 V and 27 C and then reads four thresholds at the corner
(normal, untrimmed, low margin, high margin). Every read is one decision of the whole core on the
trim fixture (3309 circuit equations): we alter the fuse or calibration resistor, let ngspice find
the operating point, and run a transient through the real strobe that `stop when` ends as soon as
exactly one set output is low with cmp agreeing. CI runs the bench 126 times (40 mismatch samples
at tt, slow and fast, and 6 at fs_hot), so its CPU time is most of the CI budget.

## Where the time went

We profiled the bench at tt on the nominal part with ngspice's `rusage all` after the last read,
with the same `.spiceinit` that signoff writes, on the extracted mirror, reference leg and
comparator and the schematic mux. Tcl and the pipe are what is left of the process's CPU time.

| | before | after |
|---|---|---|
| decisions (transients) | 42 | 21 (25 when the code is not 0111) |
| time points per decision | 202 | 121 |
| transient Newton iterations | 23,034 | 7,125 |
| matrix load | 31.4 s | 7.5 s |
| factor and solve | 8.1 s | 1.5 s |
| whole transient analysis | 50.8 s | 13.1 s |
| reading the deck | 2.1 s | 4.1 s (two circuits) |
| process CPU (tclsh and ngspice) | 57.1 s | 16.6 s |

Before the change the step was the whole story. A transient of `tran 0.1n 102n` is held by ngspice
to a 0.1 ns internal step, because ngspice takes the print step as the step limit when it is
below a fiftieth of the run, so a decision 20 ns after the strobe costs 200 points whatever the
truncation error allows. Loading the 588 MOS devices took 62% of the analysis, and the Tcl side
and the pipe took about 4 s.

## What changed

| change | saving, measured on its own |
|---|---|
| step limit 0.2 ns (`tran 0.1n 102n 0 0.2n`), later 0.5 ns | 48% of the time points at 0.2 ns (slow sample 5, 8 reads, 3639 to 1904), and 35 s to 23 s a run at slow from 0.2 to 0.5 ns |
| KLU in place of Sparse 1.3 (`.option klu`) | 27% of the analysis (6 reads, 6.6 s to 4.8 s) |
| calibration reads its end codes only when the search closes on one | 2 of 6 calibration reads |
| thresholds searched from a narrow bracket around the expected figure | 9 reads to 4 to 6 a threshold |
| untrimmed threshold taken from the normal one when the code is 0111 | one whole search |
| one exchange with ngspice per decision, no initial solution printed | 13 exchanges to 2 a decision |
| earlier plots dropped before each decision | uncertain (one pair of runs on a busy machine, 20.3 s and 15.0 s) |

The expected threshold of the normal tap is its target, with a bracket of 6.5% either side. The
others are scaled from the measured normal threshold by the reference units above the trim tap
(11, 22 and 44 units of 136.4 Ohm at code 0111, one unit a code), with 1.6% for the untrimmed
read, 6.5% for the low margin and 3.2% for the high margin. Each spread is just inside the widest
that its 6, 4, 6 or 5 bisection steps bring down to 0.2%. The scaling missed by at most 0.7%,
5.7% and 2.5% on the 15 samples of the old runs below, and by 6.3% at the low margin of fs_hot
sample 2. When a search closes on a narrow end, that end is read, and if the threshold lies beyond
it the bracket steps outwards, first by one spread and then twice as far each time, until it holds
the threshold or reaches the 0.6 to 1.6 bracket of the old search, whose ends fail as before. A
miss costs about six more reads, never a failure. Every read still goes through the real strobe,
and the search still stops at 0.2%.

Scaling alone treats the threshold as proportional to the units, but part of it does not scale
(the comparator offset, for one), so at slow sample 1 (code 3) the high margin search missed its
3.2% spread and widened, and that run took 38 decisions. When the code is not 0111 the bench has
the normal threshold at two codes (the stored one and 0111), and it now places the low and high
margin searches on the line through them. The same sample then took 25 decisions.

The step limit went to 0.5 ns last. It was first held at 0.2 ns, because 0.5 ns moved a threshold
by 0.09% (slow sample 5, low margin, searched to 0.02%: 1458.85 Ohm at 0.1 ns, 1458.69 Ohm at 0.2
ns, 1457.76 Ohm at 0.25 ns and 1457.60 Ohm at 0.5 ns). Once the clamps and the read-after-open bench
had added their cost, the bench at 0.2 ns took 35 s a run at slow against 23 s at 0.5 ns (two
samples each, the same hour), and a decision near the threshold was found to depend on the reads
before it by up to 0.4% (Old and new thresholds, below), so the 0.09% shift was taken.

One candidate was dropped. Driving the fifteen select lines that never move (sel1 to sel15) from
one shared kit buffer removes 84 of the 588 MOS devices, but it changes every sample: the kit draws
each device's mismatch in netlist order, so the core's devices get other draws and tt sample 1
moved from -0.83% to +1.15%. The fixture is therefore unchanged.

## Decisions from a held 1

The operating point leaves the comparator's SR latch with cmp = 0, so every decision used to
start from 0, and a latch that cannot return from 1 to 0 passed. The deck is now loaded twice in
the same ngspice process, as two circuits that differ only in a `.nodeset` of the latch (q, qb
and cmp) at cmp = 0 or cmp = 1, and reads alternate between them. Every alter goes to both
circuits in the same exchange. Each read checks that cmp starts at the held level, and is then
judged as before. The cost is the second deck read (about 2 s), since the operating point still
settles the inputs fully.

A latch whose reset pull-up never turns on (`tests/faults/strongarm_latch_no_reset.patch`, applied
to a copy and run with `--schematic`) now fails both samples at tt in the calibration, with `rcal = 2932.0 Ohm, latch
holding 1: cmp disagrees with the set output that fell`. The old bench passed the same copy. tests/test_trim_latch.tcl applies the same patch to a copy of
the cell and reads one strobe from a held 1 on the kit's models, which must fail, while the cell
as drawn must read 0.

## Old and new thresholds

Each figure is the error in percent from the tap's target, from `signoff sim
signoff/noofuse.toml trim --corner tt,slow,fast --samples 5 -j 3 --out DIR`, on the extracted
mirror, reference leg and comparator and the schematic mux. The new search is the bench at commit
7bb2b55, with the margin searches placed on the line through the normal thresholds at two codes and a
0.5 ns step limit.
The old search is the same commit with `benches/trim.tcl` and the trim core, search and strobe
decision procedures of commit 4bab122. Both run on the same circuit, with the power-down clamps
and the discharge switch, so sample k is the same part in both. (Adding devices changes the kit's
mismatch draws, so these parts are not those of the README's earlier runs.) The last column is the
largest ratio between old and new thresholds of the row.

| run | code old | code new | threshold old | new | untrimmed old | new | low old | new | high old | new | largest difference |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1 | 5 | 5 | -2.302 | -2.238 | 6.698 | 6.794 | 5.884 | 5.932 | -5.974 | -5.866 | 0.115% |
| tt 2 | 7 | 7 | -1.172 | -1.271 | -1.172 | -1.271 | -1.927 | -1.756 | -0.6025 | -0.5884 | 0.174% |
| tt 3 | 6 | 6 | 1.514 | 1.487 | 6.087 | 6.004 | 5.681 | 5.561 | -2.114 | -2.12 | 0.114% |
| tt 4 | 7 | 7 | 0.3541 | 0.2956 | 0.3541 | 0.2956 | -0.02963 | -1.11e-14 | 0.9325 | 0.9891 | 0.058% |
| tt 5 | 8 | 8 | 0.5466 | 0.4932 | -3.972 | -3.971 | 0.3541 | 0.2684 | 2.885 | 2.898 | 0.085% |
| slow 1 | 3 | 3 | -3.047 | -3.004 | 16.97 | 17.03 | 3.875 | 3.934 | -3.603 | -3.634 | 0.057% |
| slow 2 | 5 | 5 | -0.221 | -0.2948 | 9.599 | 9.567 | -0.6025 | -0.8792 | 0.3541 | 0.4385 | 0.278% |
| slow 3 | 3 | 3 | -3.603 | -3.765 | 16.08 | 16.11 | 4.074 | 4.139 | -4.522 | -4.577 | 0.168% |
| slow 4 | 4 | 4 | -3.603 | -3.575 | 11.72 | 11.76 | -9.161 | -8.942 | -3.047 | -2.938 | 0.241% |
| slow 5 | 5 | 5 | -2.489 | -2.43 | 7.725 | 7.861 | -6.154 | -6.026 | -0.6025 | -0.6455 | 0.136% |
| fast 1 | 9 | 9 | 3.478 | 3.708 | -4.339 | -4.272 | 12.58 | 13.1 | -0.6025 | -0.5612 | 0.462% |
| fast 2 | 11 | 11 | 2.885 | 2.895 | -13.08 | -13.02 | 1.904 | 2.032 | 3.478 | 3.48 | 0.126% |
| fast 3 | 9 | 9 | 2.885 | 2.895 | -5.069 | -5.023 | 12.15 | 12.21 | -1.172 | -1.146 | 0.053% |
| fast 4 | 10 | 10 | 0.1621 | 0.09845 | -11.73 | -11.83 | 3.875 | 3.878 | 0.7394 | 0.6216 | 0.117% |
| fast 5 | 11 | 11 | -0.4119 | -0.2948 | -16.5 | -16.55 | -5.974 | -6.154 | 2.295 | 2.378 | 0.191% |

Every trim code is the same. 56 of the 60 thresholds agree within 0.2%, the resolution of both
searches (each stops within 0.1% of its own transition). Four do not: the low margin of slow
samples 2 and 4 (0.28% and 0.24%), and the normal threshold and low margin of fast sample 1 (0.22%
and 0.46%). With a 0.2 ns step limit the same comparison gave 57 of 60, with 0.24% and 0.25% at
tt sample 1 and slow sample 1, and the same 0.46% at fast sample 1.

The last one we chased down, and it is not the new search. Bisected to 0.02% with the new
procedures and the latch held at 0, that threshold came out at 1697.06 Ohm from a 1600 to 1800
Ohm bracket and at 1689.97 Ohm from a 1680 to 1700 Ohm bracket, and a scan upward in 2 Ohm steps
put it between 1694 and 1696 Ohm. The same happened with the latch held at 1, with Sparse in place
of KLU, without the latch nodeset, with a 0.1 ns step limit and with reltol at 1e-4 and 1e-5. The
old procedures gave 1688.67 Ohm at 0.2% and 1689.18 Ohm at 0.02%. So a decision within about 0.4%
of the threshold depends on the reads made before it in the same ngspice session, in the old bench
as in the new, and the two searches visit different points. We have not found what carries from
one read to the next (each transient starts from its own operating point). The effect is 0.4% at
most here, small against the 20% and 10% limits, but it is larger than the search's resolution, so
the trimmed figures should be read as good to about half a percent.

An earlier comparison, made on the circuit before the clamps and with the margin searches scaled
from one normal threshold, gave every code the same and a largest difference of 0.186% over the
same 15 samples.

## CPU of one run

CPU of the bench alone (tclsh and ngspice, user and system) on the nominal part, run by hand with
signoff's environment and `.spiceinit` on the header and netlists of `signoff sim
signoff/noofuse.toml trim --corner C --samples 0 -j 1`. The machine was shared with other jobs,
and the same run moved by up to 25% from one try to the next, so every try is listed.

| corner | before | after | after, share of the first before |
|---|---|---|---|
| tt | 57.1 s | 16.7 s, 18.4 s | 29 to 32% |
| slow | 67.7 s, 79.0 s | 27.2 s, 29.7 s, 23.5 s | 35 to 44% |
| fast | 53.4 s | 18.5 s, 18.4 s | 34 to 35% |

The second old and third new slow runs ran side by side, so their ratio (30%) is the fairest. The
whole `signoff sim` command, extraction included, took 76.6, 86.0 and 57.3 s before and 33.3,
38.9 and 33.5 s after at tt, slow and fast, measured before the earlier plots were dropped. Those
figures are at the 0.2 ns step limit.

At the final bench (0.5 ns, margin searches on the two-code line, the circuit with the clamps),
`signoff sim signoff/noofuse.toml trim --corner slow --samples 2 -j 1` took 46.1 s of CPU for the
two samples, extraction included, so 23 s a run at slow. The README's cost table uses that figure
for all 126 runs.

Slow is the slowest corner, because its decisions take longest. Every sample of the 15 runs took
25 decisions, or 21 when the code was 0111, and so did the 6 fs_hot samples of `signoff sim
signoff/noofuse.toml trim --corner fs_hot --samples 6 -j 2` (152 s of CPU for the six, extraction
included, at 0.2 ns).

## Model bench

The model bench trims the transistors through the same procedures and step limit, with KLU and the
held-1 decisions. It searches each transistor threshold to 0.2%, first within 3% of the model's
threshold and over the wide bracket only when that misses, and tries the model's trim code first.
