# noofuse datasheet

noofuse reads a 16-bit eFuse trim word in SKY130 and hands it to the chip. When `pd` falls it
powers up its analog core, compares each of the sixteen fuses in turn with a trimmed res_high_po
reference, latches the word, raises `done` and powers the core down again. A fuse below the
threshold (3 kOhm nominal) reads 0 (intact) and one above it reads 1 (blown). Between reads the
core draws only leakage.

The core is a PMOS self-cascode mirror that sources 50 uA into the selected fuse and 50 uA into
a reference string, a 17-channel transmission-gate mux, and a PMOS-input StrongARM comparator
with an SR latch behind it. A small synchronous sequencer on the logic supply runs the read.
Both margin thresholds (1.5 and 6 kOhm) are available for screening marginal fuses, and a
calibration channel lets the test floor trim the threshold once per part.

The macro holds no feedback amplifier and no self-biased block. The mirror is set from the
chip's 10 uA bias on `iref`, so no stability or start-up figure applies. Its wake-up from
power-down is given below.

## Pins

| pin | direction | description |
|---|---|---|
| vdda | supply | analog supply, 1.62 to 1.98 V |
| vccd | supply | logic supply, at the same level as vdda |
| vss | ground | the one ground, which also taps the substrate |
| iref | input | 10 uA drawn out of the pin by the chip's bias generator, which must stay in saturation down to 0.4 V on the pin |
| fuse[15:0] | analog | one fuse from each pin to vss |
| cal | analog | calibration channel: a precision resistor to vss at the pad, with no added capacitance, used only to trim |
| clk | input | read clock, 10 MHz |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, active high. It powers the core down at once, with or without the clock, and its falling edge starts a read |
| margin[1:0] | input | 00 normal (3 kOhm), 01 low margin (1.5 kOhm), 10 high margin (6 kOhm), 11 calibration read |
| trim[3:0] | input | reference trim code K, 0111 nominal. A higher code raises the threshold |
| word[15:0] | output | the last completed read |
| done | output | high when `word` holds the read started by the last fall of `pd` |

`margin` and `trim` are registered when a read starts and may change during a read.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| vdda, vccd | 1.62 | 1.8 | 1.98 | V |
| junction temperature | -40 | 27 | 85 | C |
| clk frequency | | 10 | 10 | MHz |
| clk high time | 50 | | | ns |
| clk low time | 50 | | | ns |
| iref current | | 10 | | uA |
| intact fuse | | 1 | 1.5 | kOhm |
| blown fuse | 6 | 10 | | kOhm |
| capacitance on a fuse pin | | 0.2 | | pF |
| calibration resistor on `cal` (trim only) | | 2932 | | Ohm |

The two phase times are those of every transistor run of the read, 10 MHz at 50% duty with 1 ns
edges at the clock's source. A 10 MHz clock must therefore keep 50% duty, and a shorter phase has
not been run.

## Read sequence

```
clk       _|"|_|"|_|"|_|"|_ ... _|"|_|"|_|"|_|"|_ ... _|"|_|"|_|"|_|"|_|"|_
pd        """\_____________________________________________________________
apd       """""""""""""\_______ ... ___________________ ... _____/""""""""""
sel                 bit 0 selected       |bit 0|  |bit 1|     |bit 15|
strobe    ______________________ ... ___/"""\___/"""\__ ... /"""\__________
discharge ______________________ ... _____/"\_____/"\__ ... ___/"\__________
done      _____________________________________________________ ... __/"""
word      old word ............................................... ..X new
             |<- 2-3 ->|<--- 12 wake --->|<-- 16 x (settle, strobe) -->|<3>|
```

All times are counts of `clk`. A falling `pd` passes a two-flop synchroniser, then `apd` falls
and the core gets twelve cycles to bias up, with bit 0 already selected. Each bit then takes a
settle cycle, in which the mux moves to the bit, and a strobe cycle, in which the comparator
decides. At the falling clock edge in the middle of the strobe cycle the select drops and the
core's `discharge` switch empties the mux node `com` to vss, so every bit starts from the same
state whatever fuse was read before it (an open fuse leaves `com` near vdda). `cmp` is captured at
the edge that ends the strobe cycle, which also selects the next bit. The core is powered down at
the last capture, and three cycles later `word` is loaded and `done` rises. At margin 11 every
bit slot reads the calibration channel against the normal tap, so the word is all zeros or all
ones.

| step | cycles | time at 10 MHz |
|---|---|---|
| `pd` synchroniser and clock phase | 2 to 3 | 0.2 to 0.3 us |
| bias wake | 12 | 1.2 us |
| 16 bits of settle and strobe | 32 | 3.2 us |
| core off to `word` and `done` | 3 | 0.3 us |
| `pd` falling to `done` | 49 to 50 | 4.95 us |

The wake-up figure at each corner is in the electrical characteristics. It is set by the clock
count, so it is the same at every corner, and the bench figures below show that the mirror has
settled well before the first strobe.

### Power-down, aborts and reset

- While `pd` is high or `rst_n` is low, `apd` is high, every select and `strobe` are low and
  `done` is low. This takes effect at once, without a clock edge, so a stopped clock cannot hold
  the core on.
- `done` falls as soon as `pd` rises and stays low until a read that started after it
  completes. A chip that raises and releases `pd` and then polls `done` never sees the old word
  flagged as new.
- A read cut short by `pd` before its sixteenth capture leaves `word` unchanged. When `pd` falls
  again a new read starts from the beginning. That read can take one cycle more than a read from
  idle (50 to 51 clock edges from `pd` falling to `done`, up to 5.05 us at 10 MHz), because the
  edge that ends the aborted read returns the sequencer to idle first. Sequencer bench around
  the model.
- A read whose sixteen captures are done may still load `word` if `pd` rises in the last two
  cycles before the commit, because the commit is decided from the synchronised request. `word`
  then holds that complete read while `done` stays low. Read `word` only while `done` is high.
- Reset clears `word` and `done`. Releasing reset with `pd` low starts a read, so a chip that
  holds `pd` low from power-up gets its trims without a `pd` pulse.

## Trim procedure

The threshold is set once per part at 1.8 V and 27 C, on the tester, and the code is stored in
the chip's own trim storage and applied on `trim` at every read.

1. Connect 2932 Ohm (3 kOhm less half a trim step, 0.1% or better) from `cal` to vss at the pad,
   with no capacitance added to the pin (a resistor on the probe, not behind the tester's wiring).
   The sequencer discharges `com` after every slot, in a calibration read too, so capacitance on
   `cal` drains through the resistor between slots. The resistor then reads low and the search
   stores a code that is too low.
2. Set `margin` to 11 (calibration read).
3. Search the code by bisection over `trim`. For each code, pulse `pd` and wait for `done`. The
   word is all ones when the threshold is below the resistor (the calibration resistor reads
   blown) and all zeros when it is above.
4. Check first that code 15 reads all zeros and code 0 reads all ones. Then keep a low code that
   reads all ones and a high code that reads all zeros, starting from 0 and 15. Read the code
   midway between them. If it reads all ones it becomes the low code, otherwise the high code.
   Stop when the two are adjacent.
5. Store the high code K, the lowest code that reads all zeros. With `cal` connected as in step 1,
   the normal threshold of that part then lies between the resistor and one step above it.
6. If code 15 reads all ones or code 0 reads all zeros, the search is saturated. The part's
   threshold cannot be brought to 3 kOhm, which means a fault in the reference leg or the
   comparator, or a wrong resistor on `cal`. Reject the part, never store an end code.

Four reads settle the code after the two end checks. One step is one unit of the reference
string, 136 Ohm or 4.5% of 3 kOhm at nominal sheet resistance, and the range is about -31% to
+36% around code 0111.

### Margin reads

With `margin` at 01 or 10 the sequencer reads the 1.5 or 6 kOhm tap. The trim adds whole units
at the bottom of the string, so a code that corrects the 3 kOhm tap would move the 1.5 kOhm tap
by twice the fraction it needs and the 6 kOhm tap by half. The sequencer therefore maps the
stored code K for each margin, so that every tap moves by about the same fraction.

| trim K | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| low margin code | 3 | 4 | 4 | 5 | 5 | 6 | 6 | 7 | 8 | 8 | 9 | 9 | 10 | 10 | 11 | 11 |
| high margin code | 0 | 0 | 0 | 0 | 1 | 3 | 5 | 7 | 9 | 11 | 13 | 15 | 15 | 15 | 15 | 15 |

The chip applies the same K on `trim` for every read, and the mapping is done inside. What the
map cannot correct (half a unit of rounding at the low tap, the comparator offset, and the clamp
of the high code) is worked out in the project's note Margin threshold budget.

## Electrical characteristics

Every figure names its run. Run ci-adbe438 is `.ci/run` on a clean clone of commit adbe438, on two
cores, whose `signoff run` of every configuration ended in SIGNOFF PASS. In the "from" column,
"extracted core" means signoff's flat extraction of the whole drawn core (capacitance only), the
four blocks and every wire between them, and "extracted" alone means one drawn block's own
extracted layout. The model record is `make model-record`, the offset record `make offset` (tt,
slow and fast) and the noise estimate `make noise`, each at commit 88b7714, before the power-down
clamps and the discharge switch were added and before the core was drawn, and none of them has
been run again since.

The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, -40 C, resistors and capacitors
high), fast (ff, 1.98 V, 85 C, resistors and capacitors low) and fs_hot (fs, 1.62 V, 85 C). The
trim figures hold 40 fixed-seed mismatch samples of the mirror, the replica gate and the
comparator at each of the first three corners and six at fs_hot, each trimmed at 1.8 V and 27 C
with its code held. Wider crossings of the ranges are recorded in the project's note Crossings of
the corners. The trim bench's own figures are good to about half a percent (record Trim bench
cost, Old and new thresholds).
The trim bench decides each read from a settled state, with static selects, `discharge` held low
and the whole strobe cycle for the decision. Only the normal read runs through the sequencer on
transistors. The margin reads, the calibration read, the trim procedure and a decision near the
threshold held to the clock's high phase have no such run yet, and each stands open in
`signoff/pending`.

### Threshold

| parameter | condition | min | max | unit | from | run |
|---|---|---|---|---|---|---|
| normal threshold after trim, error from 3 kOhm | tt, slow, fast, 40 samples each | -4.33 | +3.91 | % | extracted core | ci-adbe438 |
| normal threshold after trim | fs_hot, 6 samples | -0.49 | +2.90 | % | extracted core | ci-adbe438 |
| normal threshold before trim (code 0111) | tt, slow, fast, 40 samples each | -18.53 | +17.50 | % | extracted core | ci-adbe438 |
| low margin threshold after trim, error from 1.5 kOhm | tt, slow, fast, 40 samples each | -9.16 | +13.72 | % | extracted core | ci-adbe438 |
| low margin threshold after trim | fs_hot, 6 samples | -5.55 | +6.64 | % | extracted core | ci-adbe438 |
| high margin threshold after trim, error from 6 kOhm | tt, slow, fast, 40 samples each | -4.40 | +4.33 | % | extracted core | ci-adbe438 |
| normal threshold after trim | 1,000 parts at each of tt, slow, fast, fs_hot | -4.61 | +4.73 | % | model | model record |
| low margin threshold after trim | 1,000 parts at each corner | -12.88 | +17.84 | % | model | model record |
| high margin threshold after trim | 1,000 parts at each corner | -5.74 | +6.79 | % | model | model record |
| model threshold against the transistors', at the transistors' code | tt, slow, fast, fs_hot, nominal part | -0.149 | -0.039 | % | model and extracted core | ci-adbe438 |
| the same at code 0111 | tt, slow, fast, fs_hot | -0.149 | -0.035 | % | model and extracted core | ci-adbe438 |
| the same at the mapped low and high margin codes | tt, slow, fast, fs_hot | -0.278 | +0.820 | % | model and extracted core | ci-adbe438 |

The low margin keeps the widest spread, because it carries half of the comparator offset's
correction and up to half a unit of rounding (see the project's note Margin threshold budget).

### Read and timing

| parameter | condition | typ | max | unit | from | run |
|---|---|---|---|---|---|---|
| bit errors, pattern 0xB26A with intact fuses of 1 and 1.5 kOhm and blown fuses of 6 kOhm, 10 kOhm and 1 MOhm | tt, slow, fast, fs_hot | 0 | 0 | bits | extracted core | ci-adbe438 |
| bit errors, fuses at 0.9 and 1.1 times the nominal part's threshold, each right after a 1 MOhm fuse | tt, slow, fast, fs_hot | 0 | 0 | bits | extracted core | ci-adbe438 |
| threshold shift after a 1 MOhm fuse, against after a 1 kOhm fuse | tt, slow, fast, fs_hot | +0.09 to +0.12 | +0.12 | % | extracted core | ci-adbe438 |
| `pd` falling to `done` | tt, slow, fast, fs_hot | 4.95 | 4.95 | us | extracted core | ci-adbe438 |
| `pd` falling to `done`, read after an abort | | 50 to 51 | 51 | clock edges | model | sequencer bench, ci-adbe438 |
| bias wake, mirror within 1% of its settled current | tt, slow, fast, fs_hot | 361 to 396 | 396 | ns | extracted mirror | ci-adbe438, model bench |
| reference leg current at bit 0 against bit 15 | tt, slow, fast, fs_hot | -0.189 to -0.030 | | % | extracted core | ci-adbe438 |
| fuse node settling to 0.3%, 1 to 3 kOhm step | tt, slow, fast, fs_hot | 54 to 58 | 58 | ns | extracted blocks, the core's wiring added | ci-adbe438, model bench |
| comparator decision, 2 mV input near 0.15 V | tt, slow, fast, fs_hot | 16.0 (tt) | 28.0 (fs_hot) | ns | extracted | ci-adbe438, strongarm configuration |
| comparator decision, 2 mV input near 0.3 V (high margin tap) | tt, slow, fast, fs_hot | 14.0 (tt) | 22.5 (slow) | ns | extracted | ci-adbe438, strongarm configuration |

The comparator must decide within the clock's high phase, because the select drops and `com` is
discharged at the falling edge. `cmp` is captured at the edge that ends the strobe cycle.

### Fuse stress

A read must not stress a fuse. The clamps hold `com` at vss in power-down, and the discharge
empties it after every decision, so a fuse only sees the mirror's 50 uA and the small charge of
the mux node when its channel opens.

| parameter | condition | typ | max | unit | from | run |
|---|---|---|---|---|---|---|
| peak current into any fuse during a read, pattern with a 1 MOhm fuse | tt, slow, fast, fs_hot | 71.4 (tt) | 76.4 (fs_hot) | uA | extracted core | ci-adbe438 |
| charge above the read current, worst bit change | tt, slow, fast, fs_hot | 0.31 (tt) | 0.42 (fs_hot) | pC | extracted core | ci-adbe438 |
| charge above the read current into bit 0 at wake | tt, slow, fast, fs_hot | | 0.0000001 | pC | extracted core | ci-adbe438 |

### Supply and bias

| parameter | condition | min | typ | max | unit | from | run |
|---|---|---|---|---|---|---|---|
| average vdda current during a read | tt | | 96.8 | | uA | extracted core | ci-adbe438 |
| average vdda current during a read | slow, fast, fs_hot | 93.0 | | 101.3 | uA | extracted core | ci-adbe438 |
| vdda current in power-down | fast (1.98 V, 85 C) | | | 0.018 | uA | extracted core | ci-adbe438 |
| vdda current in power-down | fs, 1.62 V, 85 C | | | 0.045 | uA | drawn blocks extracted, mux schematic | crossings record, before the clamps |
| vdda current 0.5 to 1 us after `done` | tt, slow, fast, fs_hot | | | 0.053 | uA | extracted core | ci-adbe438 |
| mirror output current change, fuse node 0 to 0.6 V | tt, slow, fast, fs_hot | | | 0.40 | % | extracted core | ci-adbe438 |
| `iref` pin voltage at 10 uA | tt, slow, fast, fs_hot | 0.523 | | | V | extracted core | ci-adbe438 |
| mirror ratio, fuse over reference output, sigma | 40 samples at each corner | | 0.64 to 1.07 | | % | drawn blocks extracted, mux schematic | model record |

### Comparator

| parameter | condition | typ | unit | from | run |
|---|---|---|---|---|---|
| input offset, nominal part | tt, slow, fast, fs_hot | 0.24 to 0.51 | mV | extracted comparator | ci-adbe438, model bench |
| input offset, sigma over 40 samples | tt, slow, fast | 3.6 to 4.1 | mV | extracted | offset record |
| offset drift from 1.8 V and 27 C, sigma over 40 samples | slow, fast | 0.60 to 0.68 | mV | extracted | offset record |
| input-referred noise, 100 kHz to 62.5 MHz (estimate from .noise) | tt, slow, fast | 0.33 to 0.37 | mV rms | schematic input stage | noise estimate |
| input-referred noise density at 1 MHz (estimate from .noise) | tt, slow, fast | 30 to 33 | nV/rtHz | schematic input stage | noise estimate |

ngspice has no periodic noise analysis. The noise figure is the input stage's small-signal noise
at its integrating point (drains held at 0.3 V), integrated up to 1/(2t) for an integration time t
of 8 ns, so it is an estimate. At 0.35 mV rms it is small against the 6.8 mV of one trim step at
the normal tap.

### Sequencer and area

| parameter | condition | figure | unit | from | run |
|---|---|---|---|---|---|
| worst setup slack, 10 MHz, 5% derate | slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) | 17.2 and 18.8 | ns | OpenROAD flow | ci-adbe438 |
| worst hold slack, outputs against a dfxtp_1 D hold of 0.0136 ns | slow and fast | 0.322 and 0.107 | ns | OpenROAD flow | ci-adbe438 |
| unconstrained endpoints and other check_setup warnings | | 0 and 0 | | OpenROAD flow | ci-adbe438 |
| router violations | | 0 | | OpenROAD flow | ci-adbe438 |
| sequencer die | sky130_fd_sc_hd | 111.6 x 111.6 | um | OpenROAD flow | ci-adbe438 |
| analog core | noofuse_core, drawn | 522 x 117 (61,074 um2) | um | layout | ci-adbe438 |
| drawn blocks inside the core | mirror, mux, reference leg, comparator | 2901, 2401, 10016, 3696 | um2 | layout | ci-adbe438 |

## Layout and abstract

The analog core is one drawn cell, `noofuse_core`, and `make layout` writes its GDS and its LEF
abstract (`build/lef/noofuse_core.lef`, class BLOCK). The sequencer is placed and routed apart by
its own flow. The reference leg and the mux lie in two rows, with the comparator and the mirror at
their west end. `com` and `sense` run from the rows to the comparator as mirror images on metal3,
between vss lines, and one vdda ring and one vss ring on metal4 run round the core.

| edge | pins | metal |
|---|---|---|
| south | `strobe`, `cmp` and `apd` at the west end, `margin_sel[2:0]` and `trim_sel[15:0]` under the reference leg, `discharge` and `sel[16:0]` at the east end | metal2 |
| north | `fuse[15:0]` and `cal` (`sel16`'s channel) at a 6.9 um pitch from x = 131 um | metal2 |
| west | `vdda` and `vss` (the rings), `iref` | metal4, metal3 |

The abstract gives `vdda` and `vss` as power and ground, `iref`, `cal` and the fuse pins as
analog, `cmp` as an output and every other pin as an input. The fuse pins are 0.3 um wide, sized
for the 50 uA read current only.

![Layout of the analog core](layout-noofuse_core.png)

## Curves

The plots are drawn by `make plots` and `make model-record` from bench output. Each names its
run and its netlists in its footnote.

![Mirror output currents against the fuse node voltage at tt, slow and fast](mirror-current.png)

![A read of the pattern 0xB26A at the slow corner](read-slow.png)

![Normal threshold after trim over the mismatch samples, run ci-adbe438](trimmed-threshold.png)

![Model thresholds against the trim code at each corner, margins mapped](model-threshold-vs-code.png)

![Trimmed normal threshold of 1,000 model parts at each corner](model-trimmed-spread.png)
