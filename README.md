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

RESULTS_TABLE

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
