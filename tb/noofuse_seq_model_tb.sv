// Self-checking read sequencer bench around the real-number core model
`timescale 1ns/1ps

module noofuse_seq_model_tb;

  localparam real PERIOD_NS    = 100.0;
  localparam real STEP_OHM     = 135.0;
  localparam int  DONE_CYCLES  = 51;
  localparam int  WAKE_CYCLES  = 12;
  localparam int  FIRST_STROBE = 13;
  localparam int  READ_CYCLES  = 44;
  localparam int  BENCH_CYCLES = 40000;

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic [1:0]  margin = 2'b00;
  logic [3:0]  trim = 4'd7;
  logic        cmp, apd, strobe, discharge, done;
  logic [16:0] sel;
  logic [15:0] trim_sel, word;
  logic [2:0]  margin_sel;

  noofuse_seq dut (.*);

  noofuse_core_model core (
    .apd        (apd),
    .strobe     (strobe),
    .discharge  (discharge),
    .sel        (sel),
    .trim_sel   (trim_sel),
    .margin_sel (margin_sel),
    .cmp        (cmp)
  );

  always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

  int cycle = 0;
  always @(posedge clk) cycle++;

  // failures
  int failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // random numbers from a fixed seed
  integer seed = 20261;

  function automatic int random_below(input int limit);
    random_below = ($random(seed) & 32'h7fffffff) % limit;
  endfunction

  function automatic int random_between(input int low, input int high);
    random_between = low + random_below(high - low + 1);
  endfunction

  function automatic real random_real(input real low, input real high);
    random_real = low + (high - low) * random_below(1000001) / 1000000.0;
  endfunction

  // Margin codes from the mapping rule, not from noofuse_pkg, so that a wrong package fails here.
  // Low moves half as far from 7, rounded away from 7, and high twice as far, clamped to 0..15.
  function automatic int low_code(input int code);
    if (code >= 7) return 7 + (code - 6) / 2;
    else           return 7 - (8 - code) / 2;
  endfunction

  function automatic int high_code(input int code);
    int mapped;
    mapped = 7 + 2 * (code - 7);
    if (mapped < 0) return 0;
    if (mapped > 15) return 15;
    return mapped;
  endfunction

  function automatic logic [3:0] applied_code(input logic [1:0] read_margin, input logic [3:0] code);
    case (read_margin)
      2'b01:   applied_code = low_code(code);
      2'b10:   applied_code = high_code(code);
      default: applied_code = code;
    endcase
  endfunction

  function automatic logic [2:0] expected_margin_sel(input logic [1:0] read_margin);
    case (read_margin)
      2'b01:   expected_margin_sel = 3'b001;
      2'b10:   expected_margin_sel = 3'b100;
      default: expected_margin_sel = 3'b010;
    endcase
  endfunction

  function automatic logic [15:0] expected_trim_sel(input logic [1:0] read_margin, input logic [3:0] code);
    expected_trim_sel = 16'h0001 << applied_code(read_margin, code);
  endfunction

  function automatic real threshold_ohm(input logic [1:0] read_margin, input logic [3:0] code);
    real tap;
    case (read_margin)
      2'b01:   tap = 1500.0;
      2'b10:   tap = 6000.0;
      default: tap = 3000.0;
    endcase
    threshold_ohm = tap + (real'(applied_code(read_margin, code)) - 7.0) * STEP_OHM;
  endfunction

  // fuses, bench copy written through to the model
  real fuses [0:16];

  task automatic set_fuse(input int channel, input real ohm);
    fuses[channel] = ohm;
    core.fuse_ohm[channel] = ohm;
  endtask

  // Normal reads use the specification's fuses (intact up to 1.5 kOhm, blown from 6 kOhm). Margin
  // and calibration reads keep every value at least 20% away from the threshold at the applied code.
  function automatic real fuse_value(input logic [1:0] read_margin, input logic [3:0] code,
                                     input logic blown);
    real threshold;
    threshold = threshold_ohm(read_margin, code);
    if (read_margin == 2'b00) begin
      case (random_below(8))
        0:       fuse_value = blown ? 6000.0 : 1500.0;
        default: fuse_value = blown ? random_real(6000.0, 20000.0) : random_real(200.0, 1500.0);
      endcase
    end else begin
      fuse_value = blown ? random_real(1.25 * threshold, 2.5 * threshold)
                         : random_real(0.3 * threshold, 0.8 * threshold);
    end
  endfunction

  task automatic new_pattern(input logic [1:0] read_margin, input logic [3:0] code);
    for (int channel = 0; channel < 16; channel++)
      set_fuse(channel, fuse_value(read_margin, code, random_below(2)));
    set_fuse(16, fuse_value(2'b11, code, random_below(2)));
  endtask

  function automatic logic [15:0] expected_word(input logic [1:0] read_margin, input logic [3:0] code);
    real threshold;
    threshold = threshold_ohm(read_margin, code);
    for (int bit_index = 0; bit_index < 16; bit_index++)
      expected_word[bit_index] = (read_margin == 2'b11) ? fuses[16] > threshold
                                                        : fuses[bit_index] > threshold;
  endfunction

  // read tracking from the outputs
  logic        requested = 1'b0;
  logic        read_intact = 1'b0;
  logic        holding = 1'b0;
  int          apd_fell_cycle = 0;
  int          strobes = 0;
  logic [1:0]  read_margin = 2'b00;
  logic [3:0]  read_trim = 4'd7;
  logic [15:0] decisions = '0;
  logic [15:0] held_word = '0;
  realtime     selects_changed_at = 0;
  realtime     done_rose_at = -1.0;
  int          longest_read = 0;
  logic        captured_all = 1'b0;
  int          loads_without_done = 0;

  always @(negedge pd) if (rst_n === 1'b1) requested = 1'b1;
  always @(posedge rst_n) if (pd === 1'b0) requested = 1'b1;

  always @(posedge pd or negedge rst_n) begin
    read_intact = 1'b0;
    holding = 1'b0;
  end

  always @(negedge apd) begin
    if (!requested) fail("apd fell with no read requested");
    requested = 1'b0;
    read_intact = 1'b1;
    captured_all = 1'b0;
    strobes = 0;
    decisions = 'x;
    apd_fell_cycle = cycle;
    read_margin = margin;
    read_trim = trim;
  end

  always @(sel or trim_sel or margin_sel) selects_changed_at = $realtime;

  // The design strobes bit n at edge 13 + 2n after apd fell: twelve wake cycles, then a settle
  // cycle and a strobe cycle a bit.
  always @(posedge strobe) begin
    if (apd !== 1'b0)
      fail("strobe rose with apd high");
    else if (cycle - apd_fell_cycle != FIRST_STROBE + 2 * strobes)
      fail($sformatf("strobe %0d rose %0d cycles after apd fell, not %0d", strobes,
                     cycle - apd_fell_cycle, FIRST_STROBE + 2 * strobes));
    if ($realtime - selects_changed_at < PERIOD_NS - 1.0)
      fail($sformatf("selects changed %0.1f ns before the strobe", $realtime - selects_changed_at));
    if (strobes >= 16)
      fail("more than sixteen strobes in one read");
    else if (sel !== ((read_margin == 2'b11) ? 17'h10000 : 17'h00001 << strobes))
      fail($sformatf("strobe %0d with sel %h", strobes, sel));
    strobes++;
  end

  // cmp as it stands where the sequencer captures it
  always @(negedge strobe) begin
    if (read_intact && strobes >= 1 && strobes <= 16) begin
      decisions[strobes - 1] = cmp;
      if (strobes == 16) captured_all = 1'b1;
      if (cmp !== 1'b0 && cmp !== 1'b1)
        fail($sformatf("cmp is %b at the end of strobe %0d", cmp, strobes - 1));
    end
  end

  // The check waits 0.1 ns because word and done load on the same edge in either order.
  always @(posedge done) begin
    #0.1;
    done_rose_at = $realtime;
    if (!read_intact || strobes != 16)
      fail($sformatf("done rose after %0d strobes of a read that pd or reset cut short", strobes));
    else if (word !== expected_word(read_margin, read_trim))
      fail($sformatf("word %h, expected %h (margin %b, trim %0d; comparator gave %h at the strobes)",
                     word, expected_word(read_margin, read_trim), read_margin, read_trim, decisions));
    held_word = word;
    holding = (pd === 1'b0 && rst_n === 1'b1);
  end

  // Level checks half a nanosecond after anything they watch changes, so that every state of the
  // outputs is judged once it has settled, clock or no clock. A check that stays violated counts
  // once until it clears. Unknown bits are found by reduction, because Icarus 13 can report a known
  // concatenation as unknown to $isunknown.
  localparam int CHECKS = 10;
  logic [CHECKS-1:0] violated, was_violated = '0;
  logic [15:0]       sampled_word = '0;
  realtime           sampled_at = 0;
  logic              reset_seen = 1'b0;

  always @(negedge rst_n) begin
    reset_seen <= 1'b1;
    captured_all = 1'b0;
  end

  // A pd rise in the last two cycles of the commit wait reaches the commit through the synchroniser
  // too late, so a read whose sixteen captures are done loads word while done is held low. The
  // datasheet allows exactly that, and the bench counts it apart.
  logic word_changed;

  function automatic string check_name(input int index);
    case (index)
      0: check_name = "core not powered down or done high while pd is high or rst_n is low";
      1: check_name = "word not cleared while rst_n is low";
      2: check_name = "strobe high with apd high";
      3: check_name = "select group not one-hot during a read, or discharge with a select or without strobe";
      4: check_name = "margin_sel or trim_sel differs from the trim map";
      5: check_name = "apd low longer than a read";
      6: check_name = "done high during a read";
      7: check_name = "done or word did not hold after done rose";
      8: check_name = "word changed other than by done rising or by a read whose captures were done";
      9: check_name = "unknown output after reset";
      default: check_name = "unnamed check";
    endcase
  endfunction

  initial begin
    #1.5;
    forever begin
      violated = '0;
      if (pd !== 1'b0 || rst_n !== 1'b1)
        violated[0] = apd !== 1'b1 || strobe !== 1'b0 || discharge !== 1'b0 || sel !== '0 || trim_sel !== '0
                      || margin_sel !== '0 || done !== 1'b0;
      violated[1] = rst_n === 1'b0 && word !== '0;
      violated[2] = strobe === 1'b1 && apd !== 1'b0;
      if (apd === 1'b0) begin
        // com is discharged in the second half of each strobe, with every fuse select low
        violated[3] = (discharge === 1'b1 ? sel !== '0 || strobe !== 1'b1
                                           : discharge !== 1'b0 || $countones(sel) != 1)
                      || $countones(trim_sel) != 1 || $countones(margin_sel) != 1;
        violated[4] = margin_sel !== expected_margin_sel(read_margin)
                      || trim_sel !== expected_trim_sel(read_margin, read_trim);
        violated[5] = cycle - apd_fell_cycle >= READ_CYCLES;
        violated[6] = done !== 1'b0;
      end
      violated[7] = holding && (done !== 1'b1 || word !== held_word);
      word_changed = reset_seen && word !== sampled_word && done_rose_at <= sampled_at
                     && !(rst_n === 1'b0 && word === '0);
      if (word_changed && captured_all && done === 1'b0
          && word === decisions) begin
        loads_without_done++;
        captured_all = 1'b0;
      end else begin
        violated[8] = word_changed;
      end
      violated[9] = reset_seen && (^{apd, strobe, discharge, sel, trim_sel, margin_sel, word, done}) === 1'bx;

      for (int index = 0; index < CHECKS; index++)
        if (violated[index] && (!was_violated[index] || index == 8))
          fail($sformatf("%s (pd %b rst_n %b apd %b strobe %b sel %h trim_sel %h margin_sel %b word %h done %b)",
                         check_name(index), pd, rst_n, apd, strobe, sel, trim_sel, margin_sel, word, done));
      was_violated = violated;
      sampled_word = word;
      sampled_at = $realtime;
      @(pd or rst_n or apd or strobe or discharge or sel or trim_sel or margin_sel or word or done or holding or cycle);
      #0.5;
    end
  end

  // stimulus helpers, every wait bounded in clock cycles

  // each wait returns the rising edges taken, or -1 when the level was not reached within limit
  task automatic wait_apd(input logic level, input int limit, output int taken);
    taken = -1;
    for (int edges = 0; edges <= limit && taken < 0; edges++) begin
      if (apd === level) taken = edges;
      else if (edges < limit) begin
        @(posedge clk);
        #1;
      end
    end
  endtask

  task automatic wait_done(input int limit, output int taken);
    taken = -1;
    for (int edges = 0; edges <= limit && taken < 0; edges++) begin
      if (done === 1'b1) taken = edges;
      else if (edges < limit) begin
        @(posedge clk);
        #1;
      end
    end
  endtask

  task automatic expect_apd(input logic level, input int limit, input string what);
    int taken;
    wait_apd(level, limit, taken);
    if (taken < 0) fail($sformatf("apd not %b within %0d cycles of %s", level, limit, what));
  endtask

  // Read lengths in rising edges from pd falling to done, from idle and after an abort in the
  // wake or between strobes
  localparam int OTHER_READ   = 0;
  localparam int IDLE_READ    = 1;
  localparam int ABORTED_READ = 2;
  int      idle_shortest = DONE_CYCLES + 1;
  int      idle_longest = 0;
  int      aborted_shortest = DONE_CYCLES + 1;
  int      aborted_longest = 0;
  real     idle_time [0:1] = '{1.0e9, 0.0};
  real     aborted_time [0:1] = '{1.0e9, 0.0};
  realtime done_edge_at = 0;

  always @(posedge done) done_edge_at = $realtime;

  // after pd falls (or reset is released, or the clock restarts) done must rise within the bound
  task automatic await_done(input string what, input int kind);
    int      taken;
    realtime started;
    real     cycles;
    started = $realtime;
    wait_done(DONE_CYCLES, taken);
    if (taken < 0) begin
      fail($sformatf("done not high within %0d cycles of %s", DONE_CYCLES, what));
    end else begin
      if (taken > longest_read) longest_read = taken;
      cycles = (done_edge_at - started) / PERIOD_NS;
      if (kind == IDLE_READ) begin
        if (taken < idle_shortest) idle_shortest = taken;
        if (taken > idle_longest) idle_longest = taken;
        if (cycles < idle_time[0]) idle_time[0] = cycles;
        if (cycles > idle_time[1]) idle_time[1] = cycles;
      end else if (kind == ABORTED_READ) begin
        if (taken < aborted_shortest) aborted_shortest = taken;
        if (taken > aborted_longest) aborted_longest = taken;
        if (cycles < aborted_time[0]) aborted_time[0] = cycles;
        if (cycles > aborted_time[1]) aborted_time[1] = cycles;
      end
    end
  endtask

  task automatic idle_cycles(input int count);
    repeat (count) @(posedge clk);
    #(random_between(2, 90));
  endtask

  // pd high for width_ns from a random point of the clock cycle
  task automatic pulse_pd(input int width_ns);
    @(posedge clk);
    #(random_between(2, 95));
    pd = 1'b1;
    #(width_ns);
    pd = 1'b0;
  endtask

  task automatic set_read(input logic [1:0] read_margin, input logic [3:0] code);
    margin = read_margin;
    trim = code;
    new_pattern(read_margin, code);
  endtask

  // a complete read from idle; half of them move margin and trim once the read has started
  task automatic full_read(input logic [1:0] read_margin, input logic [3:0] code);
    set_read(read_margin, code);
    pulse_pd(random_between(30, 300));
    fork
      await_done("pd falling", IDLE_READ);
      if (random_below(2)) begin
        expect_apd(1'b0, 4, "pd falling");
        #(random_between(2, 90));
        margin = random_below(4);
        trim = random_below(16);
      end
    join
    idle_cycles(random_between(1, 4));
  endtask

  // waits until the read reaches a phase, counted from the pd pulse that started it
  task automatic reach_phase(input int phase);
    case (phase)
      0: idle_cycles(random_between(0, 1));
      1: begin
        expect_apd(1'b0, 4, "pd falling");
        idle_cycles(random_between(0, WAKE_CYCLES - 1));
      end
      2: begin
        expect_apd(1'b0, 4, "pd falling");
        idle_cycles(random_between(WAKE_CYCLES, READ_CYCLES - 1));
      end
      default: begin
        expect_apd(1'b0, 4, "pd falling");
        expect_apd(1'b1, READ_CYCLES + 1, "apd falling");
        idle_cycles(random_between(0, 2));
      end
    endcase
  endtask

  initial begin
    // power-up with pd and reset asserted, then reset released with pd high
    #1;
    rst_n = 1'b0;
    pd = 1'b1;
    repeat (3) @(posedge clk);
    #37 rst_n = 1'b1;
    idle_cycles(12);
    if (apd !== 1'b1) fail("a read started while pd was high");

    // every margin at every trim code, three patterns each
    for (int read_margin = 0; read_margin < 4; read_margin++)
      for (int code = 0; code < 16; code++)
        repeat (3) full_read(read_margin, code);

    // pd pulses in the synchroniser, the wake, between strobes and in the commit wait
    for (int pulse = 0; pulse < 160; pulse++) begin
      set_read(random_below(4), random_below(16));
      pulse_pd(random_between(30, 300));
      reach_phase(pulse % 4);
      #(random_between(0, 60));
      set_read(random_below(4), random_below(16));
      pd = 1'b1;
      #(random_between(30, 500));
      pd = 1'b0;
      await_done("pd falling after a pulse mid-read",
                 (pulse % 4 == 1 || pulse % 4 == 2) ? ABORTED_READ : OTHER_READ);
      idle_cycles(random_between(1, 4));
    end

    // stopped clock with pd raised
    for (int stop = 0; stop < 24; stop++) begin
      set_read(random_below(4), random_below(16));
      pulse_pd(random_between(30, 300));
      reach_phase(1 + stop % 3);
      #(random_between(0, 40));
      clock_on = 1'b0;
      #(random_between(20, 200));
      pd = 1'b1;
      #(random_between(300, 1500));
      set_read(random_below(4), random_below(16));
      if (stop % 2) begin
        pd = 1'b0;
        #(random_between(100, 400));
        clock_on = 1'b1;
        await_done("the clock restarting with pd low", OTHER_READ);
      end else begin
        clock_on = 1'b1;
        idle_cycles(random_between(1, 6));
        pd = 1'b0;
        await_done("pd falling after a stopped clock", OTHER_READ);
      end
      idle_cycles(random_between(1, 4));
    end

    // reset mid-read; released with pd low a read starts, with pd high it waits for pd
    for (int reset = 0; reset < 36; reset++) begin
      set_read(random_below(4), random_below(16));
      pulse_pd(random_between(30, 300));
      reach_phase(reset % 4);
      #(random_between(0, 60));
      rst_n = 1'b0;
      #(random_between(30, 400));
      set_read(random_below(4), random_below(16));
      if (reset % 3 == 2) begin
        pd = 1'b1;
        #(random_between(30, 200));
        rst_n = 1'b1;
        idle_cycles(random_between(4, 10));
        if (apd !== 1'b1) fail("a read started after reset while pd was high");
        pd = 1'b0;
        await_done("pd falling after reset", OTHER_READ);
      end else begin
        rst_n = 1'b1;
        await_done("reset released with pd low", OTHER_READ);
      end
      idle_cycles(random_between(1, 4));
    end

    // reset while a completed word is held
    full_read(2'b00, 4'd7);
    #(random_between(2, 60));
    rst_n = 1'b0;
    #(random_between(30, 400));
    rst_n = 1'b1;
    await_done("reset released with pd low", OTHER_READ);
    idle_cycles(2);

    $display("sequencer model bench: %0d cycles, longest read %0d cycles from pd falling to done",
             cycle, longest_read);
    $display("read from idle: %0d to %0d clock edges, %0.2f to %0.2f cycles of time, from pd falling to done",
             idle_shortest, idle_longest, idle_time[0], idle_time[1]);
    $display("read after an abort in the wake or the strobes: %0d to %0d clock edges, %0.2f to %0.2f cycles of time",
             aborted_shortest, aborted_longest, aborted_time[0], aborted_time[1]);
    $display("word loaded with done held low by pd in the commit wait: %0d times", loads_without_done);
    $display("failures = %0d", failures);
    $finish;
  end

  // bound on the whole bench
  always @(posedge clk)
    if (cycle > BENCH_CYCLES) begin
      fail($sformatf("bench did not finish within %0d cycles", BENCH_CYCLES));
      $display("failures = %0d", failures);
      $finish;
    end

endmodule
