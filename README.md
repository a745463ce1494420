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
SystemVerilog sequencer steps the mux, strobes the latch and fills the word.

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
                                    apd, sel, trim_sel, margin_sel, strobe --> core
                                    word[15:0], done --> chip
```

## Results

The mirror, the reference leg and the comparator are drawn in Magic (`layout/`), and every locked
row runs on their extracted netlists (capacitance only). The mux and the wires between the blocks
in `noofuse_core` stay schematic with estimated wire loads, since the core is not drawn. None of
those estimated loads lay inside a drawn block, so none was dropped. signoff prints such a mixed
netlist as "on the schematic", because the mux is one.

Figures marked extracted are from run ci-88b7714, `.ci/run` on a clean clone of commit 88b7714,
whose `signoff run` of the main configuration ended in SIGNOFF PASS, and each drawn block's
configuration too. The schematic figures beside them are from run ci-2026-12-25, the same CI on
the schematic alone, before the margin trim map and the comparator's resize, and are given where
they differ. `signoff/pending` lists what is not met, and is empty now.

| row | limit | extracted (ci-88b7714) | where | schematic (ci-2026-12-25) |
|---|---|---|---|---|
| read_word_typical | 0 bit errors | 0 | tt | 0 |
| read_word | 0 bit errors | 0 at every corner | tt, slow, fast, fs_hot | 0 |
| threshold_trimmed | within 20% | -4.34% to +3.68% | slow sample 37, fast sample 19 | -5.79% to +4.67% |
| threshold_trimmed_10pct (stretch) | within 10% | -4.34% to +3.68% | slow sample 37, fast sample 19 | -5.79% to +4.67% |
| threshold_untrimmed (stretch, reported) | none | -17.3% to +16.08% | fast sample 40, slow sample 11 | -21.17% to +18.1% |
| margin_low_trimmed (stretch) | within 20% | -9.68% to +11.29% | slow sample 18, fast sample 39 | -19.02% to +21.31%, missed |
| margin_high_trimmed (stretch) | within 20% | -4.71% to +4.67% | slow sample 37, fast sample 19 | -7.05% to +7.31% |
| mirror_compliance | at most 3% | 0.403% | slow | 0.40% |
| wake_to_done | at most 6 us | 4.95 us | slow | 4.95 us |
| powerdown_current | at most 1 uA | 0.015 uA | fast | 0.013 uA |
| read_current | at most 260 uA | 97.3 uA | tt | 96.3 uA |
| model_threshold | within 5% | -0.072% to -0.012% | fs_hot, slow | |
| sequencer_bench | 0 failures | 0 | RTL around the model | |
| sequencer_reset | 0 unknown outputs | 0 | RTL around the model | |
| flow_route_violations | 0 | 0 | OpenROAD flow | |
| flow_setup_slack_slow, flow_hold_slack_slow | at least 0 | 35.69 ns, 0.433 ns | OpenROAD flow | |
| flow_setup_slack_fast, flow_hold_slack_fast | at least 0 | 38.38 ns, 0.117 ns | OpenROAD flow | |
| wake_current (project) | within 1% | -0.19% to -0.05% | tt, fast | -0.14% to +0.13% |
| current_after_done (project) | at most 1 uA | 0.047 uA | fs_hot | 0.013 uA at fast (fs_hot not yet a corner) |
| iref_headroom (project) | at least 0.4 V | 0.523 V | slow | 0.523 V |
| model_mirror_ratio (project) | 0.98 to 1.02 | 1.000 | every corner | |
| threshold_trimmed_fs_hot (project, 6 samples) | within 20% | -0.22% to +3.68% | fs_hot samples 5 and 4 | |
| margin_low_fs_hot (project, stretch, 6 samples) | within 20% | -1.36% to +6.49% | fs_hot samples 5 and 3 | |

The trim figures are the least and greatest over 40 mismatch samples at each of tt, slow and fast.
fs_hot is fs devices at 1.62 V and 85 C, a crossing of the ranges kept as a corner (see the record
Crossings of the corners in `doc/`); rows without corners of their own run there too. The model
figures compare the real-number model, with parameters from the bench's own block runs at that
corner, with the transistors' trimmed threshold. The flow figures are the sequencer's, through the
stock OpenROAD flow on sky130_fd_sc_hd at slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
with a 5% derate, recovery and removal included.

The margin rows were met only after two changes. The sequencer's margin trim map (run ci-eef11fc)
took the high margin from +-7.3% to +-5.1% and the low margin from 4 of 120 samples past 20% to 1,
at +20.39%. What was left at the low tap was the comparator offset, which that tap carries at
half its correction, and the offset sigma (7.1 to 7.5 mV) was over its 5 mV budget. With the
comparator's input pair enlarged and its reset switches lengthened (offset sigma 3.6 to 4.1 mV
extracted), the low margin stays within -9.7% to +11.3%.

Run ci-88b7714 took 1408 s on 8 cores that other jobs shared. Run ci-76e7092, the same CI at
the next commit, which adds fs_hot to the comparator's own configuration, gave the same figure for
every row of the main configuration (1593 s). Its planted faults were all caught:
the mirror units as standard-threshold devices by the iref headroom row, one reference unit of
the mirror wired to the fuse output (schematic and layout) by the model's mirror ratio row, and
the sequencer capturing `cmp` at the end of the settle cycle by the sequencer bench. The
sccm_mirror configuration's layout fault (an output unit wired to the wrong output) was caught by
LVS.

Each drawn block also has its own configuration of kind analog, with zero DRC errors in the kit's
KLayout deck and Magic's rules, an LVS match, and one row on the block alone, on the extracted
layout:

| block | row | limit | extracted | schematic | area | run |
|---|---|---|---|---|---|---|
| sccm_mirror | output_compliance: either output alone, 0 to 0.6 V | at most 3% | 0.395% at slow | | 2901 um2 | ci-88b7714 |
| ref_leg | tap_ratio: high-to-normal over normal-to-low span at code 0111 | within 1% of 2 | 0.0011% at fast | | 10016 um2 | ci-88b7714 |
| strongarm | decision_time: 2 mV input, either sign | at most 30 ns | 28.0 ns at fs_hot, 24.2 ns at slow, 12.8 ns at fast | 20.7 ns at fs_hot, 12.2 ns at slow | 3696 um2 | ci-76e7092 |

The comparator's configuration holds fs_hot too, where it decides slowest. Its schematic figures
are from `signoff sim signoff/strongarm.toml strongarm_decision --schematic` at the same commit.

The datasheet (`doc/datasheet.md`) gives the pins, the wake-up timing, the trim procedure, the
margin reads and the electrical characteristics with their runs. Longer records, outside CI, are
the crossings of the corners, the model's record over all trim codes and 1,000 model parts a
corner (`make model-record`), the comparator's offset over 40 samples (`make offset`), and its
noise estimate (`make noise`).

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with d_cosim | transistor benches, with the sequencer in Icarus inside the read benches |
| Icarus Verilog | the sequencer, compiled for d_cosim, the real-number model and the sequencer benches |
| Tcl 8.6, make, patch | the trim bench, the fixture generator, the tests, the build and the planted faults |
| Magic, Netgen, KLayout | the layout scripts, extraction, LVS and DRC (through `signoff`), and the layout pictures |
| OpenROAD-flow-scripts (`$FLOW_HOME`), with OpenROAD and Yosys | the sequencer's flow on sky130_fd_sc_hd |
| gnuplot (Debian package gnuplot-nox), outside CI | the datasheet plots |
| SKY130 (`$PDK_ROOT/sky130A`) | devices, models and the sky130_fd_sc_hd cells used as logic drivers |

## Use

`make read` runs the whole-circuit read at the typical corner and prints the word it read
(`word_read`, 45674 for the bench pattern 0xB26A) with its figures.

`make layout` draws the three blocks from their scripts into `build/gds/`, and `make layout-png`
redraws the pictures in `doc/`. `make crossings`, outside CI, runs the shortest bench of each
block at the crossings of the corners, recorded in Crossings of the corners in `doc/`.

`make flow` takes the sequencer through the OpenROAD flow in `build/flow`. `make model-record`
writes the model's long record and its two plots, `make plots VALUES=.../spec/values.csv` the
other datasheet plots, and `make noise` the comparator's noise estimate.

`make offset` measures the comparator's offset over 40 mismatch samples and its drift from the
trim point.

`make check` is the test command. It draws the three blocks, builds the sequencer for d_cosim,
checks that the committed fixtures and the trim map match their generators, runs the tests of the project's own measurement code and the
directed sequencer bench, runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. CI runs it through `.ci/run`.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `noofuse_core`, which joins them with estimated wire loads |
| `layout/` | one Magic Tcl script a drawn block, and the picture script |
| `rtl/` | the sequencer, and the margin trim map with its generator |
| `model/` | the real-number model of the core, its console for the trim search, and the long record |
| `flow/` | the OpenROAD flow script, its configuration, SDC and timing hooks |
| `tb/` | the d_cosim wrapper, the directed sequencer bench, the sequencer bench around the model and the reset test |
| `benches/` | ngspice decks, the trim, model and sequencer benches, and the fixtures with their generator |
| `signoff/` | the configurations, the locked limits, `pending`, and the configurations of the records outside CI |
| `tests/` | tests of the measurement code, with `cases/` and the planted faults in `faults/` |
| `doc/` | the datasheet, the design review table, the crossings record, the margin budget, the design failure notes, the plots with their scripts, and the layout pictures |
