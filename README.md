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

Every figure below is from the schematic (no block is drawn yet), simulated by `signoff run
signoff/noofuse.toml` in the run named in the last column. A row not met, or a part not built,
stands in `signoff/pending` with its reason.

| row | limit | figure | where | run | from |
|---|---|---|---|---|---|
| read_word_typical | 0 bit errors | 0 | tt | ci-2026-12-25 | schematic |
| read_word | 0 bit errors | 0 at every corner | tt, slow, fast | ci-2026-12-25 | schematic |
| threshold_trimmed | within 20% | -5.79% to +4.67% | slow sample 34, fast sample 15 | ci-2026-12-25 | schematic |
| threshold_trimmed_10pct (stretch) | within 10% | -5.79% to +4.67% | slow sample 34, fast sample 15 | ci-2026-12-25 | schematic |
| threshold_untrimmed (stretch, reported) | none | -21.17% to +18.1% | fast sample 19, slow sample 18 | ci-2026-12-25 | schematic |
| margin_low_trimmed (stretch) | within 20% | -19.02% to +21.31%, missed | slow sample 16, fast sample 37 | ci-2026-12-25 | schematic |
| margin_high_trimmed (stretch) | within 20% | -7.05% to +7.31% | fast sample 9, slow sample 4 | ci-2026-12-25 | schematic |
| mirror_compliance | at most 3% | 0.40% | slow | ci-2026-12-25 | schematic |
| wake_to_done | at most 6 us | 4.95 us | slow | ci-2026-12-25 | schematic |
| powerdown_current | at most 1 uA | 0.013 uA | fast | ci-2026-12-25 | schematic |
| read_current | at most 260 uA | 96.3 uA | tt | ci-2026-12-25 | schematic |
| model_threshold | within 5% | not built | | | model |
| sequencer_bench | 0 failures | not built | | | model |
| sequencer_reset | 0 unknown outputs | not built | | | RTL |
| flow rows (route violations, setup and hold slack at slow and fast) | 0 violations, slack at least 0 | not built | | | flow |
| wake_current (project) | within 1% | -0.14% to +0.13% | slow, fast | ci-2026-12-25 | schematic |
| current_after_done (project) | at most 1 uA | 0.013 uA | fast | ci-2026-12-25 | schematic |
| iref_headroom (project) | at least 0.4 V | 0.523 V | slow | ci-2026-12-25 | schematic |

The trim figures are the least and greatest over 40 mismatch samples at each of the three corners.
Run ci-2026-12-25 is `.ci/run` on a clean clone of the commit that limits the comparator's tail
current, on 8 cores (379 s). Its verdict is SIGNOFF OPEN, with the eight rows that are not built as
its only open items. One typical trim run without mismatch (`signoff sim signoff/noofuse.toml trim --corner tt
--samples 0`) took 15 s of CPU, against the 20 s budget.

## Tools

The project needs these on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off. It runs the benches at every corner and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 with d_cosim | transistor benches, with the sequencer in Icarus inside the read benches |
| Icarus Verilog | the sequencer, compiled for d_cosim, and the directed sequencer bench |
| Tcl 8.6, make | the trim bench, the fixture generator, the tests and the build |
| SKY130 (`$PDK_ROOT/sky130A`) | devices, models and the sky130_fd_sc_hd cells used as logic drivers |

## Use

`make read` runs the whole-circuit read at the typical corner and prints the word it read
(`word_read`, 45674 for the bench pattern 0xB26A) with its figures.

`make check` is the test command. It builds the sequencer for d_cosim, checks that the committed
fixtures match their generator, runs the tests of the project's own measurement code and the
directed sequencer bench, runs `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`. CI runs it through `.ci/run`.

## Layout of the repository

| folder | content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and `noofuse_core`, which joins them with estimated wire loads |
| `rtl/` | the sequencer |
| `tb/` | the d_cosim wrapper and the directed sequencer bench |
| `benches/` | ngspice decks, the trim bench, and the fixtures with their generator |
| `signoff/` | the configuration, the locked limits and `pending` |
| `tests/` | tests of the measurement code, with `cases/` |
| `doc/` | the design review table and the design failure notes |
