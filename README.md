# noofuse

noofuse is a 16-bit eFuse trim-word read macro in SKY130 for a battery-powered chip. When `pd`
falls it wakes its analog core, reads sixteen fuses one at a time against a trimmed res_high_po
reference, latches the word, raises `done` and powers the core down again. The chip loads its
analog trims from this word, so a misread fuse makes a mistrimmed part.

A 10 uA reference drawn from `iref` sets a PMOS self-cascode mirror, which sources 50 uA into the
selected fuse through a 16:1 transmission-gate mux and 50 uA into the reference leg. Each mirror
unit is a narrow strong-inversion lvt device at the supply under a wide lvt device on the same
gate, which gives close to a cascode's output resistance with about one saturation voltage of
headroom. A PMOS-input StrongARM latch compares the fuse node with the reference tap, and a
SystemVerilog sequencer steps the mux, strobes the latch and fills the word. In the second half of
each strobe cycle the sequencer drops the select and pulses `discharge`, which empties `com` to vss,
so every bit starts from the same state whatever fuse was read before it. In power-down `com` and
`sense` are clamped to vss.

```
            vdda
             |
  iref ---[ sccm_mirror ]--- top ---[ ref_leg ]--- sense ----------- inn
             |  apd                 trim_sel, margin_sel            [ strongarm ]-- cmp --+
            com ------------------------------------------------- inp   strobe          |
             |                                                                          |
          [ fuse_mux ]  sel[16:0]                                                       |
          fuse[15:0], cal (resistors to vss)                                            |
                                                                                        |
  clk, rst_n, pd, margin, trim --> [ noofuse_seq ] <------------------------------------+
                                    apd, sel, trim_sel, margin_sel, strobe, discharge --> core
                                    word[15:0], done --> chip
```

## Results

The mirror, the reference leg and the comparator are drawn in Magic (`layout/`), and every row of
the main configuration runs on their extracted netlists (capacitance only). The mux and the wires
between the blocks in `noofuse_core` are still schematic with estimated wire loads, because the
core is not drawn yet. signoff therefore labels these rows "on the schematic", and that label is
used below: it means the three drawn blocks extracted and the mux and wires schematic. The rows of
each drawn block's own configuration are on that block's extracted layout alone.

Every figure is from run ci-c171a69, which is `.ci/run` on a clean clone of commit c171a69 with
`CI=true` and an empty HOME, on two cores of this machine (`taskset -c 0,1`). It was green, and
every configuration ended in SIGNOFF PASS. `signoff/pending` holds only the two parts of the
specification that are not built yet, the self-test at both margins and the fuse programming
path.

| row | limit | figure | where |
|---|---|---|---|
| read_word_typical | 0 bit errors | 0 | tt |
| read_word | 0 bit errors | 0 at every corner | tt, slow, fast, fs_hot |
| threshold_trimmed | within 20% | -3.954% to +3.708% | slow sample 20, fast sample 37 |
| threshold_trimmed_10pct (stretch) | within 10% | -3.954% to +3.708% | slow sample 20, fast sample 37 |
| threshold_untrimmed (stretch, reported) | none | -17.23% to +18.19% | fast sample 24, slow sample 36 |
| margin_low_trimmed (stretch) | within 20% | -9.187% to +13.72% | slow sample 19, fast sample 37 |
| margin_high_trimmed (stretch) | within 20% | -5.866% to +4.247% | tt sample 1, fast sample 32 |
| mirror_compliance | at most 3% | 0.403% | slow |
| wake_to_done | at most 6 us | 4.95 us | slow |
| powerdown_current | at most 1 uA | 0.017 uA | fast |
| read_current | at most 260 uA | 96.7 uA | tt |
| model_threshold | within 5% | -0.149% to -0.039% | fs_hot, slow |
| sequencer_bench | 0 failures | 0 | RTL around the model |
| sequencer_reset | 0 unknown outputs | 0 | RTL |
| flow_route_violations | 0 | 0 | OpenROAD flow |
| flow_setup_slack_slow, flow_hold_slack_slow | at least 0 | 17.16 ns, 0.322 ns | OpenROAD flow |
| flow_setup_slack_fast, flow_hold_slack_fast | at least 0 | 18.79 ns, 0.107 ns | OpenROAD flow |
| wake_current (project) | within 1% | -0.177% to -0.034% | tt, fast |
| current_after_done (project) | at most 1 uA | 0.052 uA | fs_hot |
| iref_headroom (project) | at least 0.4 V | 0.523 V | slow |
| read_after_open (project) | 0 bit errors | 0 at every corner | tt, slow, fast, fs_hot |
| read_history_shift (project) | within 0.3% | +0.111% to +0.178% | slow, fs_hot |
| model_mirror_ratio (project) | 0.98 to 1.02 | 1.000 | every corner |
| model_trim_code (project) | within 1 code | 0 | every corner |
| model_threshold_untrimmed (project) | within 5% | -0.149% to -0.035% | fs_hot, fast |
| model_margin_low (project) | within 5% | +0.007% to +0.820% | fast, slow |
| model_margin_high (project) | within 5% | -0.278% to +0.034% | slow, fast |
| flow_unconstrained_endpoints (project) | 0 | 0 | OpenROAD flow |
| flow_timing_check_warnings (project) | 0 | 0 | OpenROAD flow |
| threshold_trimmed_fs_hot (project, 6 samples) | within 20% | +0.49% to +4.12% | fs_hot samples 1 and 3 |
| margin_low_fs_hot (project, stretch, 6 samples) | within 20% | -0.73% to +10.43% | fs_hot samples 6 and 1 |

The trim figures are the least and greatest over 40 mismatch samples at each of tt, slow and fast.
fs_hot is fs devices at 1.62 V and 85 C, a crossing of the ranges kept as a corner (see the record
Crossings of the corners in `doc/`), and rows without corners of their own run there too. The
power-down clamps and the discharge switch added devices to the core, and the kit draws mismatch
in netlist order, so sample k is not the same part as in the runs before them.

`model_threshold` compares the real-number model with the transistors at the transistors' own
stored code, and the three model rows after it do the same at code 0111 and at the mapped margin
codes, each with the model's parameters from the bench's own block runs at that corner. The flow
figures are the sequencer's, through the stock OpenROAD flow on sky130_fd_sc_hd at slow (ss,
-40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) with a 5% derate; output hold is checked against the
largest D hold time of sky130_fd_sc_hd__dfxtp_1 in the fast Liberty (0.0136 ns).

`read_after_open` reads fuses at 0.9 and 1.1 times the nominal part's trimmed threshold at that
corner, each right after a 1 MOhm fuse, and `read_history_shift` is how far an open fuse read
just before moves the threshold against an intact one. The read bench's pattern holds a 1 MOhm
fuse right before a 1.5 kOhm one. The peak current into any fuse is 68.6 to 84.5 uA over the four
corners (fast highest), and the charge above the read current at the worst bit change is 0.27 to
0.42 pC (fs_hot highest). Before the clamps and the discharge, a fuse took up to 800 uA at wake
and 600 uA after an open fuse.

The planted faults were all caught in that run: the mirror units as standard-threshold devices by
`iref_headroom` (0.133 V at slow), one reference unit of the mirror wired to the fuse output
(schematic and layout) by `model_mirror_ratio` (1.5), and the sequencer capturing `cmp` at the end
of the settle cycle by `sequencer_bench` (402 failures). The sccm_mirror configuration's layout
fault (an output unit wired to the wrong output) was caught by LVS.

Each drawn block also has its own configuration of kind analog, with zero DRC errors in the kit's
KLayout deck and Magic's rules, an LVS match, and its rows on the block alone, on the extracted
layout (run ci-c171a69):

| block | row | limit | figure | area |
|---|---|---|---|---|
| sccm_mirror | output_compliance: either output alone, 0 to 0.6 V | at most 3% | 0.395% at slow | 2901 um2 |
| ref_leg | tap_ratio: high-to-normal over normal-to-low span at code 0111 | within 1% of 2 | 0.0011% at fast | 10016 um2 |
| strongarm | decision_time: 2 mV input near 0.15 V, either sign | at most 30 ns | 28.0 ns at fs_hot, 24.2 ns at slow | 3696 um2 |
| strongarm | decision_time_high_tap: 2 mV input near 0.3 V, either sign | at most 30 ns | 22.5 ns at slow, 22.3 ns at fs_hot | |

The datasheet (`doc/datasheet.md`) gives the pins, the wake-up timing, the trim procedure, the
margin reads and the electrical characteristics with their runs. Longer records, outside CI, are
the crossings of the corners, the model's record over all trim codes and 1,000 model parts a
corner (`make model-record`), the comparator's offset over 40 samples (`make offset`), its noise
estimate (`make noise`), the reference leg with resistance extracted (`make ref-leg-wiring`) and
the trim bench's cost and its old-against-new comparison (record Trim bench cost in `doc/`).

## CI cost

CI must finish within 120 minutes on a machine that may have only two cores, so its CPU time is
held to 5,400 s. The table gives, for each bench, the CPU time (user and system) of one run alone
at its slowest corner, times its runs in CI. Each bench figure is one `signoff sim
signoff/noofuse.toml BENCH --corner C -j 1` (the trim bench with `--samples 2`, halved), which
includes signoff's own extraction of the three drawn blocks, measured one after another on an idle
machine between 00:37 and 00:47 UTC on 26 December 2026 at commit 788757a, except the trim bench,
measured at 7bb2b55 after its step limit went to 0.5 ns, and the flow, measured at 6bb0c8d. The
same run took up to 30% more or less CPU at other hours on this shared host.

| item | one run alone | slowest corner | runs in CI | CPU in CI |
|---|---|---|---|---|
| trim | 23.0 s | slow | 126 (40 samples at tt, slow, fast; 6 at fs_hot) | 2,898 s |
| read | 85.6 s | tt | 4 | 342 s |
| history (read after an open fuse) | 75.2 s | fs_hot | 4 | 301 s |
| model | 65.3 s | fs_hot | 4 | 261 s |
| model under the fault mirror_reference_unit_on_fuse | 71.1 s | slow | 4 | 284 s |
| powerdown | 49.5 s | fast | 1 | 50 s |
| mirror | 4.0 s | tt | 8 (4, and 4 under mirror_standard_vt) | 32 s |
| sequencer | 24.5 s | tt | 2 (and once under sequencer_capture_in_settle) | 49 s |
| flow | 177.1 s | | 1 | 177 s |
| strongarm configuration, whole `signoff run` | 31.2 s | | 1 | 31 s |
| sccm_mirror configuration, with its layout fault | 19.8 s | | 1 | 20 s |
| ref_leg configuration | 22.7 s | | 1 | 23 s |
| tests (`tclsh tests/run.tcl`) | 22.2 s | | 1 | 22 s |
| layout (`make layout`) | 3.8 s | | 1 | 4 s |
| total | | | | 4,494 s |

Run ci-c171a69, the whole of `.ci/run` on a clean clone under `taskset -c 0,1`, took 30.1 minutes
(1,805 s) and 3,447 s of CPU (3,300 s user, 147 s system), package installation included. Run
ci-18e6437, `.ci/run` on a clean clone of commit 18e6437 beside the checkout on all eight cores,
took 9.3 minutes and 3,244 s of CPU (3,082 s user, 162 s system), gave the same figure for every
row above and caught the same planted faults. That
is less than the table's total, because the table takes every run at its bench's slowest corner.
Before these changes the same CI took 95 minutes on two cores (11,200 s of CPU), most of it the
trim bench at about 70 s a run. What changed in the trim bench, with the profile behind it, is in
the record Trim bench cost. The read, power-down and read-after-open decks now limit their step to
2 or 10 ns instead of their print step, and the read fixture uses KLU; each halved its time for
the same figures.

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with d_cosim | transistor benches, with the sequencer in Icarus inside the read benches |
| Icarus Verilog | the sequencer, compiled for d_cosim, the real-number model and the sequencer benches |
| Tcl 8.6, make, patch | the trim bench, the fixture generator, the tests, the build and the planted faults |
| Magic, Netgen, KLayout | the layout scripts, the core's LEF abstract, extraction, LVS and DRC (through `signoff`), and the layout pictures |
| OpenROAD-flow-scripts (`$FLOW_HOME`), with OpenROAD and Yosys | the sequencer's flow on sky130_fd_sc_hd |
| gnuplot (Debian package gnuplot-nox), outside CI | the datasheet plots |
| SKY130 (`$PDK_ROOT/sky130A`) | devices, models and the sky130_fd_sc_hd cells used as logic drivers |

## Use

`make read` runs the whole-circuit read at the typical corner and prints the word it read
(`word_read`, 45674 for the bench pattern 0xB26A) with its figures.

`make layout` draws the four blocks and the core from their scripts into `build/gds/` and writes
the core's LEF abstract to `build/lef/noofuse_core.lef`, and `make layout-png` redraws the pictures
in `doc/`. `make crossings`, outside CI, runs the shortest bench of each
block at the crossings of the corners, recorded in Crossings of the corners in `doc/`.

`make flow` takes the sequencer through the OpenROAD flow in `build/flow`. `make model-record`
writes the model's long record and its two plots, `make plots VALUES=.../spec/values.csv` the
other datasheet plots, and `make noise` the comparator's noise estimate.

`make offset` measures the comparator's offset over 40 mismatch samples and its drift from the
trim point, and `make ref-leg-wiring` runs the reference leg with resistance extracted (record
Reference leg wiring in `doc/`).

`make check` is the test command. It draws the four blocks and the core, builds the sequencer for d_cosim,
checks that the committed fixtures and the trim map match their generators, runs the tests of the
project's own measurement code and the directed sequencer bench, runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. CI runs it through `.ci/run`.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `noofuse_core`, which joins them |
| `layout/` | one Magic Tcl script a drawn block and one for the core, the transmission gate that the mux and the reference leg share, the abstract script and the picture script |
| `rtl/` | the sequencer, and the margin trim map with its generator |
| `model/` | the real-number model of the core, its console for the trim search, and the long record |
| `flow/` | the OpenROAD flow script, its configuration, SDC and timing hooks |
| `tb/` | the d_cosim wrapper, the directed sequencer bench, the sequencer bench around the model and the reset test |
| `benches/` | ngspice decks, the trim, model and sequencer benches, and the fixtures with their generator |
| `signoff/` | the configurations, the locked limits, `pending`, and the configurations of the records outside CI |
| `tests/` | tests of the measurement code, with `cases/` and the planted faults in `faults/` |
| `doc/` | the datasheet, the design review table, the records (crossings, margin budget, trim bench cost, reference leg wiring, model record), the design failure notes, the plots with their scripts, and the layout pictures |
