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

Every block of the core is drawn in Magic (`layout/`): the mirror, the mux, the reference leg and
the comparator, and the core itself, which places the four and draws every wire between them.
Every bench of the main configuration that instantiates the core (read, power-down, trim, model
and read after an open fuse) runs on signoff's flat extraction of the whole core, capacitance
only, with the wires between the blocks. The mirror bench and the model's block runs use the
blocks' own extractions, and the kit buffer that drives the core's inputs in the benches is
simulated from its extracted kit layout. No bench simulates a schematic, and signoff labels every
row of the main configuration "met" rather than "met on the schematic". The rows of each
drawn block's own configuration are on that block's extracted layout alone.

![Layout of the analog core, 522 by 117 um](doc/layout-noofuse_core.png)

The core is 522 by 117 um (61,074 um2). The reference leg and the mux lie in two rows, with the
comparator and the mirror at their west end, where `com` and `sense` run to the comparator as
mirror images between vss lines. The sequencer-side pins are on the south edge, the fuse and `cal`
pins on the north edge, and `vdda`, `vss` and `iref` on the west edge, with one vdda and one vss
ring on metal4. `make layout` writes the core's LEF abstract.

Every figure is from run ci-adbe438, which is `.ci/run` on a clean clone of commit adbe438 with
`CI=true` and an empty HOME, on two cores of this machine (`taskset -c 0,1`). It was green, and
every configuration ended in SIGNOFF PASS. `signoff/pending` holds the two parts of the
specification that are not built yet, the self-test at both margins and the fuse programming
path. It also lists what has no run through the sequencer on transistors yet: the margin reads, the
calibration read, the trim procedure, and a decision near the threshold held to the clock's high
phase. Only the normal read runs there.

| row | limit | figure | where |
|---|---|---|---|
| read_word_typical | 0 bit errors | 0 | tt |
| read_word | 0 bit errors | 0 at every corner | tt, slow, fast, fs_hot |
| threshold_trimmed | within 20% | -4.331% to +3.912% | slow sample 35, fast sample 39 |
| threshold_trimmed_10pct (stretch) | within 10% | -4.331% to +3.912% | slow sample 35, fast sample 39 |
| threshold_untrimmed (stretch, reported) | none | -18.53% to +17.50% | fast sample 12, slow sample 20 |
| margin_low_trimmed (stretch) | within 20% | -9.163% to +13.72% | slow sample 12, fast sample 39 |
| margin_high_trimmed (stretch) | within 20% | -4.397% to +4.325% | slow sample 40, tt sample 11 |
| mirror_compliance | at most 3% | 0.403% | slow |
| wake_to_done | at most 6 us | 4.95 us | slow |
| powerdown_current | at most 1 uA | 0.018 uA | fast |
| read_current | at most 260 uA | 96.8 uA | tt |
| model_threshold | within 5% | -0.149% to -0.039% | fs_hot, slow |
| sequencer_bench | 0 failures | 0 | RTL around the model |
| sequencer_reset | 0 unknown outputs | 0 | RTL |
| flow_route_violations | 0 | 0 | OpenROAD flow |
| flow_setup_slack_slow, flow_hold_slack_slow | at least 0 | 17.16 ns, 0.322 ns | OpenROAD flow |
| flow_setup_slack_fast, flow_hold_slack_fast | at least 0 | 18.79 ns, 0.107 ns | OpenROAD flow |
| wake_current (project) | within 1% | -0.189% to -0.030% | tt, fast |
| current_after_done (project) | at most 1 uA | 0.053 uA | fs_hot |
| iref_headroom (project) | at least 0.4 V | 0.523 V | slow |
| read_after_open (project) | 0 bit errors | 0 at every corner | tt, slow, fast, fs_hot |
| read_history_shift (project) | within 0.3% | +0.09% to +0.12% | slow, fs_hot |
| model_mirror_ratio (project) | 0.98 to 1.02 | 1.000 | every corner |
| model_trim_code (project) | within 1 code | 0 | every corner |
| model_threshold_untrimmed (project) | within 5% | -0.149% to -0.035% | fs_hot, fast |
| model_margin_low (project) | within 5% | +0.007% to +0.820% | fast, slow |
| model_margin_high (project) | within 5% | -0.278% to +0.034% | slow, fast |
| flow_unconstrained_endpoints (project) | 0 | 0 | OpenROAD flow |
| flow_timing_check_warnings (project) | 0 | 0 | OpenROAD flow |
| threshold_trimmed_fs_hot (project, 6 samples) | within 20% | -0.49% to +2.90% | fs_hot samples 3 and 6 |
| margin_low_fs_hot (project, stretch, 6 samples) | within 20% | -5.55% to +6.64% | fs_hot samples 3 and 6 |

The trim figures are the least and greatest over 40 mismatch samples at each of tt, slow and fast.
fs_hot is fs devices at 1.62 V and 85 C, a crossing of the ranges kept as a corner (see the record
Crossings of the corners in `doc/`), and rows without corners of their own run there too. The flat
extraction lists the core's devices in another order than the block netlists did, and the kit
draws mismatch in netlist order, so sample k is not the same part as in the runs before the core
was drawn.

`model_threshold` compares the real-number model with the transistors at the transistors' own
stored code, and the three model rows after it do the same at code 0111 and at the mapped margin
codes, each with the model's parameters from the bench's own block runs at that corner. The flow
figures are the sequencer's, through the stock OpenROAD flow on sky130_fd_sc_hd at slow (ss,
-40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) with a 5% derate; output hold is checked against the
largest D hold time of sky130_fd_sc_hd__dfxtp_1 in the fast Liberty (0.0136 ns).

`read_after_open` reads fuses at 0.9 and 1.1 times the nominal part's trimmed threshold at that
corner, each right after a 1 MOhm fuse, and `read_history_shift` is how far an open fuse read
just before moves the threshold against an intact one. The read bench's pattern holds a 1 MOhm
fuse right before a 1.5 kOhm one. The peak current into any fuse is 69.6 to 76.4 uA over the four
corners (fs_hot highest), and the charge above the read current at the worst bit change is 0.29 to
0.42 pC (fs_hot highest). Before the clamps and the discharge, a fuse took up to 800 uA at wake
and 600 uA after an open fuse.

The planted faults were all caught in that run: the mirror units as standard-threshold devices by
`iref_headroom` (0.133 V at slow), one reference unit of the mirror wired to the fuse output
(schematic and layout) by `model_mirror_ratio` (1.5), and the sequencer capturing `cmp` at the end
of the settle cycle by `sequencer_bench` (402 failures). Both mirror faults rebuild the core's
layout as well as the mirror's. The sccm_mirror configuration's layout fault (an output unit wired
to the wrong output) and the core's (`com` and `sense` crossed over to the other comparator input)
were caught by LVS.

Each drawn block, and the core, also has its own configuration of kind analog, with zero DRC
errors in the kit's KLayout deck and Magic's rules, an LVS match, and its rows on that cell alone,
on its extracted layout (run ci-adbe438):

| cell | row | limit | figure | area |
|---|---|---|---|---|
| sccm_mirror | output_compliance: either output alone, 0 to 0.6 V | at most 3% | 0.395% at slow | 2901 um2 |
| fuse_mux | on_resistance: channel 0 at 50 uA, pin 0 to 0.6 V | at most 250 Ohm | 170.9 Ohm at slow | 2401 um2 |
| ref_leg | tap_ratio: high-to-normal over normal-to-low span at code 0111 | within 1% of 2 | 0.0011% at fast | 10016 um2 |
| strongarm | decision_time: 2 mV input near 0.15 V, either sign | at most 30 ns | 28.0 ns at fs_hot, 24.2 ns at slow | 3696 um2 |
| strongarm | decision_time_high_tap: 2 mV input near 0.3 V, either sign | at most 30 ns | 22.5 ns at slow, 22.3 ns at fs_hot | |
| noofuse_core | input_load_match: com less sense over the smaller, read state at the normal tap | within 5% | +2.94% at fast, +1.75% at tt, +0.83% at slow | 61074 um2 |

`input_load_match` takes each input's whole capacitance, devices included, from the admittance of
a small current at 10 kHz (the same within 0.011% at 100 kHz): 1482.8 fF on `com` against
1457.3 fF on `sense` at tt. It reads the core with the bench fuse on bit 0, 3 kOhm with the 0.2 pF
pin that every bench gives a fuse, because that pin sits on `com` behind a switch of under
200 Ohm in every read. Without the pin `sense` is 13% heavier, since it carries the string above
the tap, the `top` net and the mirror's reference output. The reference leg's MIM on `sense`
therefore went, and more capacitance on a fuse pin (the programming switches will add 0.15 to
0.2 pF) needs the bench run again (design failure note on `sense` heavier than `com`).

The datasheet (`doc/datasheet.md`) gives the pins, the wake-up timing, the trim procedure, the
margin reads and the electrical characteristics with their runs. Longer records, outside CI, are
the crossings of the corners, the model's record over all trim codes and 1,000 model parts a
corner (`make model-record`), the comparator's offset over 40 samples (`make offset`), its noise
estimate (`make noise`), the reference leg with resistance extracted (`make ref-leg-wiring`) and
the trim bench's cost and its old-against-new comparison (record Trim bench cost in `doc/`).

## CI cost

CI must finish within 120 minutes on a machine that may have only two cores, so its CPU time is
held to 5,000 s. The table gives, for each bench, the CPU time (user and system) of one run alone
at its slowest corner, times its runs in CI. Each bench figure is one `signoff sim
signoff/noofuse.toml BENCH --corner C -j 1`, which includes signoff's own extraction of the drawn
cells (the four blocks, the core and the kit buffer). The trim bench's figure is the difference
between runs of 4 and 2 samples, halved, and its extraction is counted once in the row below it.
Everything was measured at commit dc9bf9d between 03:20 and 03:29 UTC on 26 December 2026, in two
chains of runs one after another, each chain pinned to its own core of an otherwise idle machine,
except the flow, measured at 6bb0c8d and unchanged since. The same run took up to 30% more or less
CPU at other hours on this shared host.

| item | one run alone | slowest corner | runs in CI | CPU in CI |
|---|---|---|---|---|
| trim | 21.9 s | slow | 126 (40 samples at tt, slow, fast; 6 at fs_hot) | 2,759 s |
| trim, extraction of the drawn cells | 17.8 s | | 1 | 18 s |
| read | 87.6 s | fs_hot | 4 | 350 s |
| history (read after an open fuse) | 71.3 s | fs_hot | 4 | 285 s |
| model | 57.3 s | slow | 4 | 229 s |
| model under the fault mirror_reference_unit_on_fuse | 62.0 s | slow | 4 | 248 s |
| mirror and core rebuilt under each mirror fault | 3.5 s | | 2 | 7 s |
| powerdown | 37.4 s | fast | 1 | 37 s |
| mirror | 4.9 s | tt | 8 (4, and 4 under mirror_standard_vt) | 39 s |
| sequencer | 23.3 s | tt | 2 (and once under sequencer_capture_in_settle) | 47 s |
| flow | 177.1 s | | 1 | 177 s |
| strongarm configuration, whole `signoff run` | 26.1 s | | 1 | 26 s |
| sccm_mirror configuration, with its layout fault | 18.3 s | | 1 | 18 s |
| ref_leg configuration | 16.2 s | | 1 | 16 s |
| fuse_mux configuration | 11.7 s | | 1 | 12 s |
| noofuse_core configuration, with its layout fault | 34.8 s | | 1 | 35 s |
| tests (`tclsh tests/run.tcl`) | 20.9 s | | 1 | 21 s |
| layout (`make layout`) | 6.9 s | | 1 | 7 s |
| total | | | | 4,331 s |

Run ci-9be83b1, the whole of `.ci/run` on a clean clone of commit 9be83b1 with `CI=true` and an
empty HOME under `taskset -c 0,1`, took 37.1 minutes (2,229 s) and 4,241 s of CPU (4,080 s user,
162 s system), package installation included. It was green, and every row figure was the same as
in run ci-adbe438. Run ci-adbe438 itself, at a commit whose benches are the same, took 45.0
minutes and 5,174 s of CPU, more than the 5,000 s. The table's figures were each measured alone,
and on this shared host the same run took up to 30% more or less CPU at other hours, so a two-core
run can still pass 5,000 s at a busy hour. An earlier run of the same CI at 1cf6f0c, which failed
on two trim runs (design failure note on the trim latch and gmin stepping), took 4,385 s of CPU
and 38.6 minutes. Before the trim bench's rework the same CI took 95 minutes on two cores
(11,200 s of CPU), most of it the trim bench at about 70 s a run. What changed in the trim bench,
with the profile behind it, is in the record Trim bench cost. The read, power-down and
read-after-open decks limit their step to 2 or 10 ns instead of their print step, and the read
fixture uses KLU.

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
