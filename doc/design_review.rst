Design review of the read plan
==============================

The plan was broken against concrete cases before any circuit was drawn, and a second pass on the
read sequence and the trim followed. The built read path was then reviewed against runs at the
corners and at the crossings of the ranges (cases X1 to X4). A review of the signed-off core
against its CI run found cases Z1 to Z13, and the repairs brought up Z14. Drawing the mux and the
whole core brought up C1 to C8, and a review of the drawn core D1. Each case that held is
below with its fix and what covers it. A case marked pending is covered by a part that is not
built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A read is under way, ``pd`` rises and ``clk`` stops. With ``pd`` reaching the core only
       through the synchroniser the core keeps about 110 uA, and a short ``pd`` pulse is lost.
     - serious
     - ``apd`` rises and every select and ``strobe`` drop without the clock when ``pd`` rises or
       ``rst_n`` falls. Only the release is synchronised, and reset leaves the core powered down.
     - ``powerdown`` deck (read started, ``pd`` raised, clock stopped); stopped-clock case of the
       directed sequencer bench
   * - R2
     - At ss, 1.62 V and -40 C a standard-threshold composite diode leaves ``iref`` about 0.25 V,
       and the chip's bias sink leaves saturation.
     - serious
     - Both devices of every mirror unit are pfet_01v8_lvt, and the rail devices stay under 30 um
       in total to hold leakage.
     - ``iref_headroom`` row (``mirror.iref_v``, at least 0.4 V at every corner);
       ``powerdown_current`` row
   * - R3
     - ``com`` and ``sense`` carry unequal capacitance, so the strobe kick leaves up to 9% of the
       threshold as a difference, of which only the 27 C part trims out.
     - serious
     - Equal kit series resistors and local MIM capacitors at both comparator inputs absorb the
       kick, and ``sense`` also carries dummy channels that match ``com``.
     - ``trim`` bench, every decision through the real strobe at all three corners
   * - R4
     - A mirror at a fraction of its current at the first strobe still reads 1.5 and 6 kOhm, and a
       core left on after ``done`` fails no row.
     - serious
     - Twelve-cycle wake. The read deck prints the reference leg voltage at bit 0's strobe against
       bit 15's, and the supply current after ``done``.
     - ``wake_current`` and ``current_after_done`` rows, every corner
   * - R5
     - Trim needed a 2.94 kOhm resistor in place of fuse 0, which a real part does not have.
     - serious
     - A seventeenth mux channel to the ``cal`` pin, read in every bit slot when ``margin`` is 11.
     - ``trim`` bench (calibration through ``cal``); calibration case of the directed sequencer
       bench
   * - R6
     - At res low the seven steps above the nominal code could not reach a sample with a 3-sigma
       low threshold, and the search saturated.
     - serious
     - Nominal code 0111 with a 135 Ohm step (-31.5% to +36%). A search that ends at 0000 or 1111
       without bracketing the resistor is a failed run.
     - ``trim`` bench over 40 samples at each corner; bracketing cases in the search tests
   * - R7
     - The threshold budget used nominal terms for temperature, trim step and mismatch.
     - minor
     - The budget is worked per corner in each corner's own ohms.
     - ``trim`` bench figures per corner
   * - R8
     - ``done`` after a cut-short read was undefined.
     - minor
     - Superseded by S1: ``done`` clears when ``pd`` rises and rises only when a read completes.
     - directed sequencer bench
   * - R9
     - ``reset`` between trim decisions reparses the deck, and a fault on the trim row reruns 120
       runs.
     - minor
     - The trim bench keeps one ngspice session a run and changes values with ``alter``. Planted
       faults go to the short benches.
     - CI run time in the closing note
   * - R10
     - The comparator polarity was not stated.
     - minor
     - ``inp`` is ``com``, ``inn`` is ``sense``, and ``cmp`` is 1 when ``com`` was above ``sense``.
     - ``read_word_typical`` and ``read_word`` (the pattern holds both values)
   * - S1
     - After a completed read the chip raises and releases ``pd`` and polls ``done`` at once. The
       old ``done`` is still high for the synchroniser's cycles, so the old word passes as the new.
     - serious
     - A ``pd`` rise sets a read request at once, which clears ``done`` and holds it clear until a
       read that started after it completes. ``word`` is left unchanged.
     - directed sequencer bench (second read polled from the cycle after release)
   * - S2
     - ``pd`` rises in the setup window of the word transfer and only some bits of ``word`` load;
       or a 50 ns ``pd`` pulse mid-read is missed by a plain synchroniser.
     - serious
     - The request is captured asynchronously and reaches the state machine only through two
       flops. The word and ``done`` are committed three cycles after the last capture, from
       synchronised state only, and only if no request came.
     - directed sequencer bench (mid-read pulse between edges, pulse in the commit wait)
   * - S3
     - Tester capacitance on ``cal`` (about 20 pF) would take the strobe kick in a fraction of a
       nanosecond where a fuse channel holds it, so the trim would take out a kick difference
       that fuse reads do not have.
     - serious
     - Equal series resistors and local capacitors at both comparator inputs (R3). The datasheet
       keeps added capacitance off ``cal`` (D1). The trim bench still loads ``cal`` with 20 pF,
       but decides from a settled state with ``discharge`` held low, so it cannot show D1.
     - ``trim`` bench at all three corners
   * - S4
     - It was undefined whether releasing reset with ``pd`` low starts a read. A chip waiting for
       its trims could hang.
     - serious
     - Reset sets the read request, so releasing reset with ``pd`` low starts a read. A mid-read
       reset clears ``word`` and ``done``.
     - directed sequencer bench (mid-read reset, released with ``pd`` low)
   * - X1
     - At fs, 1.62 V and 85 C the StrongARM needs up to 20.5 ns near the low tap. The trim bench
       read ``cmp`` at 20 ns and took the state that the SR latch still held as the decision, so
       the low-margin search failed in two of six samples and read +27% in two others.
     - serious
     - A decision counts only when exactly one of ``setp_b`` and ``setn_b`` is low at the capture
       point with ``cmp`` agreeing. Each transient stops once that state is reached, and a strobe
       that never reaches it fails the run. Both nets are labelled in the comparator's layout.
     - tests of the strobe decision (each way, a latch that never flips, a late flip, ``cmp``
       stuck); the trim rows; the crossings record at fs, 1.62 V, 85 C
   * - X2
     - The trim fixture drove the selects and ``apd`` from ideal sources, so the replica and mux
       gates saw ideal levels that the read never has.
     - minor
     - Every select, ``apd`` and ``strobe`` comes through ``sky130_fd_sc_hd__buf_2`` from the bench
       sources, as in the read fixture.
     - trim rows; the fixture check in ``make build``
   * - X3
     - The corners were closed without a run at the crossings of the ranges (slow and cold at high
       supply, fast and hot at low supply, skewed devices, passives against transistors).
     - minor
     - ``make crossings`` runs the mirror, power-down, read and trim benches (trim at six samples)
       at six crossings, outside CI.
     - the crossings record in ``doc/crossings.md``
   * - X4
     - The fs, 1.62 V, 85 C crossing is where the comparator is slowest near the low tap, and no
       row held it.
     - serious
     - The corner is kept in the project's configuration with the trimmed normal threshold at six
       samples as a binding project row, and the low margin as a stretch row.
     - rows ``threshold_trimmed_fs_hot`` and ``margin_low_fs_hot``
   * - Y1
     - The trim adds whole units at the bottom of the string, so the code that corrects the 3 kOhm
       tap moves the 1.5 kOhm tap by twice the fraction it needs and the 6 kOhm tap by half. The low
       margin kept the sheet shift with its sign reversed, up to +21.3% at fast on the schematic.
     - serious
     - The sequencer applies a code per margin from one table: K at the normal tap and the
       calibration read, 7 + (K - 7)/2 rounded away from 7 at the low tap, 7 + 2(K - 7) clamped at
       the high tap. One generator writes the table for the RTL and the trim bench.
     - ``margin_low_trimmed`` and ``margin_high_trimmed`` (stretch), the trim map tests, every
       code at every margin in the sequencer bench
   * - Y2
     - ``pd`` rises in the last two cycles of the commit wait. The commit is decided from the
       synchronised request, which sees ``pd`` two edges late, so ``word`` loads the complete read
       while ``done`` is held low.
     - minor
     - No change to the logic, because a commit that followed the raw ``pd`` could go metastable
       and load part of the word. The datasheet states the case, and the chip reads ``word`` only
       while ``done`` is high.
     - sequencer bench (counts such loads apart and checks that the word is the read's own
       captures)
   * - Y3
     - At slow the 2932 Ohm calibration resistor lies 0.04% from the code-4 threshold, so the model
       and the transistors trimmed to different codes and the model row read +5.3%.
     - serious
     - The model bench bisects the comparator offset and both thresholds ten times finer than the
       trim bench, and also prints the model at the transistors' code.
     - ``model_threshold`` at every corner
   * - Y4
     - A 1 to 10 kOhm channel step kicks the shared mirror gate, and the settle time read that way
       (194 ns) would have made every model strobe undefined.
     - minor
     - The settle time is taken from an intact fuse to one at the threshold, within 0.3%.
     - model bench settle figure; ``read_word`` on transistors
   * - Y5
     - A mirror fault that leaves the calibration unbracketed stopped the model bench before it
       printed any figure, so no row could catch it.
     - minor
     - Block figures are printed whatever the trim search finds, and only the threshold figures
       are left out, with the reason.
     - fault ``mirror_reference_unit_on_fuse`` caught by ``model_mirror_ratio``
   * - Y6
     - OpenSTA leaves paths through asynchronous set and clear pins untimed unless told, so the
       release of ``pd`` and ``rst_n`` would have had no recovery or removal check.
     - serious
     - The flow switches those paths on in both timing hooks, and the SDC gives ``pd`` and
       ``rst_n`` input delays against ``clk``. Nothing is cut by a false path.
     - the five flow rows
   * - Y7
     - ``com`` floats while the core is powered down. At the start of the slow read bench, whose
       operating point is taken before the sequencer drives ``apd`` high, the core is on with no
       channel selected, ``com`` sits at vdda, and the mirror gate's rise then kicks it to 1.81 V,
       0.19 V above vdda.
     - minor
     - No change. The sequencer never powers the core without a channel selected (bit 0 is selected
       through the wake), and reset holds ``apd`` high from power-up. After a read at slow the same
       kick leaves ``com`` at 0.74 V, well inside the supply.
     - read bench waveform at slow (``make plots``)
   * - Y8
     - The comparator's offset sigma was 5.5 to 6.2 mV on the schematic and 7.1 to 7.5 mV in the
       whole core extracted, against the 5 mV of the threshold budget. The low margin tap keeps
       half of the offset's correction, so the largest-offset samples read past 20% there, and a
       3-sigma offset came near the end of the trim range. The reset switches at 0.15 um also
       moved the offset by up to 6 mV between the trim point and fast, through unequal leakage.
     - serious
     - The lvt input pair is 18 um2 a side (6/1.5, two a side), the reset switches are 0.5 um
       long and the tail 0.6/2. The offset sigma is 3.4 to 3.9 mV on the schematic and 3.6 to
       4.1 mV extracted, and its drift from the trim point 0.7 mV at most. The drawn comparator
       decides 2 mV in 24.2 ns at slow, against 30 ns.
     - offset record (``make offset``, 40 samples a corner); ``decision_time`` of the comparator's
       configuration; ``margin_low_trimmed`` (stretch)
   * - Z1
     - ``model_threshold`` compared the model's threshold at its own trim code with the
       transistors' at theirs. Both land within one step above the calibration resistor, so a
       model with its mirror ratio 8% off read -1.05% at tt, and at slow a near-perfect model
       that split codes would have read about +5%.
     - serious
     - The row's figure is now the model at the transistors' stored code. The model's own code is
       a project row (within one code), and the model is also held to the transistors at code
       0111 and at the mapped low and high margin codes.
     - ``model_threshold``, ``model_trim_code``, ``model_threshold_untrimmed``,
       ``model_margin_low``, ``model_margin_high`` at every corner; test of the comparison with a
       mirror ratio 8% off (+9.0%, failing)
   * - Z2
     - The sequencer bench ran the model on values written in its source, already stale against
       the tt block runs, and the loader counted lines rather than names.
     - serious
     - The model holds no values and stops at its first decision without a file. The sequencer
       bench runs the model bench's block decks at tt and passes their file. The loader requires
       each name exactly once.
     - ``sequencer_bench``; loader tests (a name twice, missing, unknown)
   * - Z3
     - CI took 95 minutes on two cores (11,200 s of CPU), and the trim bench was 8,800 s of it,
       because ngspice held every decision to the 0.1 ns print step.
     - serious
     - The trim bench limits its step to 0.2 ns, uses KLU, searches a bracket narrowed around the
       expected threshold (widening to the old one on a miss), reads the calibration ends only
       when needed, reuses the normal threshold as the untrimmed one at code 0111 and exchanges
       once with ngspice per decision. The README keeps CI's cost as a table held to 5,400 s.
     - old against new thresholds on 15 samples (trim bench cost note); the cost table and the
       CI run on two cores in the README
   * - Z4
     - ``com`` floats above vdda in power-down and dumps 800 uA into bit 0's fuse at wake. After an
       open fuse the next fuse took 600 uA, the mirror left saturation, and the open fuse moved
       the next threshold by +0.52% at tt, over the 0.3% settling term.
     - serious
     - NMOS clamps on ``apd`` hold ``com`` (in the mux) and ``sense`` (in the reference leg, drawn)
       at vss in power-down. The sequencer drops the select in the second half of each strobe
       cycle and pulses ``discharge``, which empties ``com`` through an NMOS in the mux, so every
       bit starts from 0 V.
     - ``read_after_open`` and ``read_history_shift`` at every corner; the read bench's pattern
       with a 1 MOhm fuse before a 1.5 kOhm one and its peak fuse current; ``powerdown_current``
   * - Z5
     - The extracted reference leg puts 149 fF of wiring on ``sense`` against an estimated 60 fF
       on the schematic ``com``, so the loads that the kickback budget relies on no longer match.
     - moderate
     - The core is drawn and every row runs on its flat extraction. There ``sense`` came out
       heavier than ``com``, so the reference leg's MIM was removed rather than resized (case C1).
     - ``input_load_match`` in the core's configuration, at every corner
   * - Z6
     - The mirror's output buses have equal metal but unequal neighbours (gate coupling 24.8
       against 23.2 fF, vss 1.39 against 4.23 fF).
     - moderate
     - Both buses now run over a vss plate between two vss lines. Extracted, their couplings to the
       gate, vss and vdda agree within 1.1% (23.20 against 23.18 fF, 10.61 against 10.73 fF,
       6.33 fF each).
     - the mirror's extraction, read once (failure note on the mirror's bus neighbours);
       ``wake_current`` at every corner
   * - Z7
     - The comparator's decision time was measured only at 0.15 V common mode, while the high
       margin tap sits near 0.3 V.
     - minor
     - The comparator's deck adds two strobes near 0.3 V, under a row of their own.
     - ``decision_time_high_tap`` in the comparator's configuration
   * - Z8
     - Every trim decision started from ``cmp`` at 0, so a latch that could not return from 1 to 0
       passed the trim bench.
     - minor
     - Half of the decisions start with the latch holding 1 (a second copy of the deck with a
       nodeset on the latch), and each checks the held level before the strobe.
     - the trim rows; test with a latch whose reset never turns on, which now fails
   * - Z9
     - The sequencer bench took its expected trim selects from ``noofuse_pkg`` itself, accepted a
       first strobe 12 cycles after ``apd`` fell where the design gives 13, and the datasheet gave
       49 to 50 cycles for a read after an abort, which takes 51.
     - minor
     - The bench computes the mapped codes from their rule and checks every strobe at exactly
       13 + 2n cycles after ``apd`` falls. The datasheet gives the read's length after an abort.
     - ``sequencer_bench``; tests that apply a wrong low code and a short wake to copies
   * - Z10
     - The flow read no figure from ``check_setup``, and checked output hold against 0.
     - minor
     - The flow counts unconstrained endpoints and other ``check_setup`` warnings, and holds
       ``word`` and ``done`` against the largest D hold time of sky130_fd_sc_hd__dfxtp_1 in the
       fast Liberty.
     - ``flow_unconstrained_endpoints``, ``flow_timing_check_warnings``, the hold rows
   * - Z11
     - signoff labels the main rows "on the schematic" because the mux is, while the README and
       the datasheet called them extracted.
     - minor
     - Both documents say which blocks each figure has extracted, in signoff's own terms.
     - README and datasheet
   * - Z12
     - Only a run with resistance extracted could bound the drop on the reference leg's vss bus,
       about 22 Ohm by estimate.
     - minor
     - One run with resistance extracted, outside CI. The bus drops at most 1.68 mV at 50 uA and
       0.14 mV across the trim range. The wiring at each unit's ends adds 4.1% to every unit, which
       the trim absorbs at 27 C and which the drawn core must check again.
     - record Reference leg wiring (``make ref-leg-wiring``)
   * - Z13
     - ``signoff/pending`` was empty while the self-test and the programming path were not built.
     - minor
     - Both stand in ``signoff/pending`` under keys without a colon.
     - ``signoff/pending``, printed by CI
   * - Z14
     - With the discharge, each fuse select is the AND of its register with the inverse of
       ``discharge``, and both change at the edge that captures ``cmp``. If ``discharge`` falls
       before the select register moves to the next bit, the old select can pulse for a few tens
       of picoseconds at gate level.
     - minor
     - No change yet. Such a pulse is shorter than the kit buffer's delay on each select, but no
       run shows it, because the sequencer is simulated as RTL.
     - none yet; a gate-level simulation of the routed sequencer is not built
   * - C1
     - On the flat extraction of the drawn core ``sense`` carries the string above the normal tap,
       the ``top`` net and the mirror's reference output behind it, and with the 0.11 pF MIM it was
       22.5% heavier than ``com`` at tt (bench without pin capacitance).
     - moderate
     - The MIM is removed from the reference leg. The capacitance bench reads the core with the
       bench fuse's 0.2 pF pin behind the selected channel, the load that every read has, and
       the two inputs then agree within 3% at every corner. Without the pin ``sense`` is still
       13% heavier. A chip with more on its fuse pins, and the programming switches, which add
       0.15 to 0.2 pF a pin, must run the bench again.
     - ``input_load_match`` (noofuse_core configuration, within 5% at tt, slow and fast)
   * - C2
     - The mux's two row-end dummies first had their com side on the spine, so ``com`` carried
       nineteen gate drains against seventeen on ``sense``, 27 fF more at tt.
     - minor
     - The dummies' com side goes to the metal3 vss bus, in the layout and the schematic.
     - the mux's LVS; ``input_load_match``
   * - C3
     - The comparator's inner nets take flat names in the core's extraction
       (``xcomparator_setp_b``), and ngspice ignores a ``.nodeset`` on a net that does not exist,
       so the trim bench's held-latch start was silently lost.
     - moderate
     - The trim and read-after-open benches read the net's name from the netlist they are given
       and stop if neither form is there.
     - tests of the trim core and the history bench
   * - C4
     - The benches drive the core through a kit buffer, simulated from the kit's transistor
       netlist, and signoff labels every row of the main configuration "on the schematic" for it,
       with every block of the core extracted.
     - minor
     - The buffer is listed in the main configuration with the kit's layout, extracted, so each
       bench runs on extracted netlists alone and its rows are labelled so.
     - the row labels of the main configuration
   * - C5
     - The model's settle deck kept an estimated 60 fF of wire on ``com`` and 15 fF on each pin.
     - minor
     - It takes the wiring that the drawn core adds to the mux in its extraction, 9 fF on
       ``com`` and 3 fF on each pin.
     - ``model_threshold`` and the model rows
   * - C6
     - ``out_fuse`` reaches ``com`` in about 4 um of metal3, while ``out_ref`` runs about 65 um,
       mostly metal2, to ``top`` and crosses ``com``'s route once, 6.6 fF more. The floorplan
       places the mirror above the comparator, and no placement that was tried avoided the
       crossing.
     - minor
     - Not changed. ``top`` is driven by the mirror into the string, so the 6.6 fF adds only to
       the wake's settling, of the 88 fF that the net carries in all.
     - ``wake_current`` and the read rows at every corner
   * - C7
     - The core is 522 by 117 um. Its width is the reference row's 377 um with the comparator and
       mirror at the west end and the mux's control lines at the east end, and the north-east
       part above the reference row, east of the mux, holds no devices.
     - minor
     - Not changed. The area is given in the README and the datasheet.
     - ``noofuse_core.area_um2`` in the core's configuration
   * - C8
     - On the flat extraction two trim runs of 120 at tt needed gmin stepping for an operating
       point near 6 kOhm, and there the comparator's latch, set only by a nodeset, settled half
       way (``cmp`` at 0.32 and 0.77 V), so the runs failed.
     - moderate
     - Each trim deck also holds the latch's low side at 0 V with ``.ic``, which ngspice keeps
       through the whole operating point. The other 36 samples at tt gave the same figures.
     - the trim rows at every corner and sample; test of the deck pair's ``.ic`` lines
   * - D1
     - Calibration slots also discharge ``com``, so capacitance on ``cal`` drains through the
       resistor between slots and the search stores a low code.
     - serious
     - The datasheet puts the resistor at the pad with nothing added on ``cal``.
     - pending (``calibration_read``)
