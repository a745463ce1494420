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

Figures marked extracted are from run ci-eef11fc, `.ci/run` on a clean clone of commit eef11fc,
whose `signoff run` of the main configuration ended in SIGNOFF PASS, and each drawn block's
configuration too. The schematic figures beside them are from run ci-2026-12-25, the same CI on
the schematic alone before the margin trim map, and are given where they differ. Items that are
not met stand in `signoff/pending` with their reason.

| row | limit | extracted (ci-eef11fc) | where | schematic (ci-2026-12-25) |
|---|---|---|---|---|
| read_word_typical | 0 bit errors | 0 | tt | 0 |
| read_word | 0 bit errors | 0 at every corner | tt, slow, fast, fs_hot | 0 |
| threshold_trimmed | within 20% | -4.34% to +4.27% | slow sample 13, fast sample 35 | -5.79% to +4.67% |
| threshold_trimmed_10pct (stretch) | within 10% | -4.34% to +4.27% | slow sample 13, fast sample 35 | -5.79% to +4.67% |
| threshold_untrimmed (stretch, reported) | none | -19.02% to +22.01% | fast sample 27, slow sample 8 | -21.17% to +18.1% |
| margin_low_trimmed (stretch) | within 20% | -11.73% to +20.39%, missed in 1 of 120 | fast sample 5 | -19.02% to +21.31%, missed |
| margin_high_trimmed (stretch) | within 20% | -5.07% to +4.47% | slow sample 13 | -7.05% to +7.31% |
| mirror_compliance | at most 3% | 0.403% | slow | 0.40% |
| wake_to_done | at most 6 us | 4.95 us | slow | 4.95 us |
| powerdown_current | at most 1 uA | 0.015 uA | fast | 0.013 uA |
| read_current | at most 260 uA | 96.7 uA | tt | 96.3 uA |
| model_threshold | within 5% | -0.072% to -0.024% | fs_hot; tt, slow, fast | |
| sequencer_bench | 0 failures | 0 | RTL around the model | |
| sequencer_reset | 0 unknown outputs | 0 | RTL around the model | |
| flow_route_violations | 0 | 0 | OpenROAD flow | |
| flow_setup_slack_slow, flow_hold_slack_slow | at least 0 | 35.69 ns, 0.433 ns | OpenROAD flow | |
| flow_setup_slack_fast, flow_hold_slack_fast | at least 0 | 38.38 ns, 0.117 ns | OpenROAD flow | |
| wake_current (project) | within 1% | +0.04% to +0.18% | tt, fast | -0.14% to +0.13% |
| current_after_done (project) | at most 1 uA | 0.047 uA | fs_hot | 0.013 uA at fast (fs_hot not yet a corner) |
| iref_headroom (project) | at least 0.4 V | 0.523 V | slow | 0.523 V |
| model_mirror_ratio (project) | 0.98 to 1.02 | 1.000 | every corner | |
| threshold_trimmed_fs_hot (project, 6 samples) | within 20% | +0.35% to +3.48% | fs_hot samples 4 and 5 | |
| margin_low_fs_hot (project, stretch, 6 samples) | within 20% | -1.36% to +17.65% | fs_hot samples 6 and 5 | |

The trim figures are the least and greatest over 40 mismatch samples at each of tt, slow and fast.
fs_hot is fs devices at 1.62 V and 85 C, a crossing of the ranges kept as a corner (see the record
Crossings of the corners in `doc/`); rows without corners of their own run there too. The model
figures compare the real-number model, with parameters from the bench's own block runs at that
corner, with the transistors' trimmed threshold. The flow figures are the sequencer's, through the
stock OpenROAD flow on sky130_fd_sc_hd at slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
with a 5% derate, recovery and removal included.

The margin rows apply the sequencer's margin trim map. The high margin moved from +-7% to +-5%,
and the low margin from 4 of 120 samples outside 20% (ci-e2fbfca, extracted, before the map) to 1,
at +20.39%. The low tap still carries half of the comparator offset's correction, and the
comparator's offset sigma (7.1 to 7.5 mV extracted) is above its 5 mV budget, so this stretch row
stays in `signoff/pending` with its attempts in its design failure note.

Run ci-eef11fc took 1234 s on 8 cores that other jobs shared. Its planted faults were all caught:
the mirror units as standard-threshold devices by the iref headroom row, one reference unit of
the mirror wired to the fuse output (schematic and layout) by the model's mirror ratio row, and
the sequencer capturing `cmp` at the end of the settle cycle by the sequencer bench. The
sccm_mirror configuration's layout fault (an output unit wired to the wrong output) was caught by
LVS.

Each drawn block also has its own configuration of kind analog, with zero DRC errors in the kit's
KLayout deck and Magic's rules, an LVS match, and one row on the block alone, all from run
ci-eef11fc on the extracted layout:

| block | row | limit | extracted | schematic | area |
|---|---|---|---|---|---|
| sccm_mirror | output_compliance: either output alone, 0 to 0.6 V | at most 3% | 0.395% at slow | | 2901 um2 |
| ref_leg | tap_ratio: high-to-normal over normal-to-low span at code 0111 | within 1% of 2 | 0.0011% at fast | | 10016 um2 |
| strongarm | decision_time: 2 mV input, either sign | at most 30 ns | 22.4 ns at slow, 11.0 ns at fast | 11.0 ns at slow | 3518 um2 |

The schematic decision time is from the comparator's development runs, recorded in its design
failure note on the layout offset.

The datasheet (`doc/datasheet.md`) gives the pins, the wake-up timing, the trim procedure, the
margin reads and the electrical characteristics with their runs. Longer records, outside CI, are
the crossings of the corners, the model's record over all trim codes and 1,000 model parts a
corner (`make model-record`), and the comparator's noise estimate (`make noise`).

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
