// Directed bench of the read sequencer with a behavioural fuse array and comparator
`timescale 1ns/1ps

module noofuse_seq_tb;

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n = 1'b1;
  logic        pd = 1'b0;
  logic [1:0]  margin = 2'b00;
  logic [3:0]  trim = 4'd7;
  logic        cmp = 1'b0;
  logic        apd, strobe, discharge, done;
  logic [16:0] sel;
  logic [15:0] trim_sel, word;
  logic [2:0]  margin_sel;

  logic [15:0] fuses = 16'hB26A;
  logic        cal_blown = 1'b0;
  int          failures = 0;

  noofuse_seq dut (.*);

  always #50 if (clock_on) clk = ~clk;

  // comparator: decides the selected channel 20 ns after the strobe rises
  always @(posedge strobe) begin
    #20;
    if (sel[16])      cmp = cal_blown;
    else if (|sel)    cmp = |(fuses & sel[15:0]);
    else              cmp = 1'bx;
  end

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // discharge only in the second half of a strobe cycle, with every select low
  int discharges = 0;
  always @(posedge discharge) discharges++;
  always @(negedge clk) begin
    #1;
    if (discharge && (|sel || !strobe)) fail("discharge with a select high or strobe low");
    if (strobe && !apd && !discharge) fail("no discharge in the second half of a strobe cycle");
  end
  always @(posedge clk) begin
    #1;
    if (discharge) fail("discharge past the edge that ends the strobe cycle");
  end

  task automatic expect_known(input string where);
    if ($isunknown({apd, strobe, discharge, sel, trim_sel, margin_sel, word, done}))
      fail($sformatf("unknown output %s: apd %b strobe %b discharge %b sel %h trim_sel %h margin_sel %b word %h done %b",
                     where, apd, strobe, discharge, sel, trim_sel, margin_sel, word, done));
  endtask

  // waits for done with a bound in clock cycles, and checks that done stays low until then
  task automatic wait_done(input int max_cycles, output int cycles);
    cycles = 0;
    while (!done && cycles < max_cycles) begin
      @(posedge clk);
      cycles++;
    end
    if (!done) fail($sformatf("done not seen within %0d cycles", max_cycles));
  endtask

  task automatic release_pd;
    @(negedge clk);
    #13 pd = 1'b0;
  endtask

  // pd high for one cycle, away from the clock edges
  task automatic pulse_pd;
    @(negedge clk); #7 pd = 1'b1;
    @(negedge clk); #3 pd = 1'b0;
  endtask

  int cycles;

  initial begin
    // power-up: reset and pd asserted together
    #1 rst_n = 1'b0;
    pd = 1'b1;
    #4 expect_known("in reset");
    if (!apd || done || word !== 16'h0) fail("reset must power down and clear word and done");
    #200 rst_n = 1'b1;
    #300;
    if (!apd || done) fail("no read may start while pd is high");

    // first read
    discharges = 0;
    release_pd();
    wait_done(60, cycles);
    if (word !== fuses) fail($sformatf("first read gave %h", word));
    if (cycles > 51) fail($sformatf("first read took %0d cycles", cycles));
    if (discharges != 16) fail($sformatf("first read discharged com %0d times", discharges));
    @(posedge clk); #1;
    if (!apd || strobe || discharge || |sel || |trim_sel || |margin_sel) fail("core left on after done");

    // done clears at once when pd rises, and stays low until the new read completes
    fuses = 16'h1234;
    @(negedge clk); #7 pd = 1'b1;
    #1 if (done) fail("done still high after pd rose");
    @(negedge clk); #3 pd = 1'b0;
    cycles = 0;
    while (!done && cycles < 60) begin
      @(posedge clk); #1;
      cycles++;
      if (done && word !== 16'h1234) fail("done rose with a stale word");
    end
    if (word !== 16'h1234) fail($sformatf("second read gave %h", word));

    // a 50 ns pd pulse between edges mid-read aborts, then a new read starts by itself
    fuses = 16'h0F0F;
    pulse_pd;
    repeat (25) @(posedge clk);
    fuses = 16'h8001;
    #20 pd = 1'b1;
    #50 pd = 1'b0;
    #1 if (done) fail("done high after a mid-read pulse");
    wait_done(120, cycles);
    if (word !== 16'h8001) fail($sformatf("read after a mid-read pulse gave %h", word));

    // pd raised between the last capture and the commit: no stale done
    fuses = 16'h00FF;
    pulse_pd;
    wait (dut.state == dut.COMMIT);
    fuses = 16'h5555;
    #30 pd = 1'b1;
    #40 pd = 1'b0;
    @(posedge clk); @(posedge clk); @(posedge clk); #1;
    if (done) fail("done rose after pd was raised during the commit wait");
    wait_done(120, cycles);
    if (word !== 16'h5555) fail($sformatf("read after a commit-window pulse gave %h", word));

    // stopped clock: pd must power the core down without an edge
    pulse_pd;
    repeat (20) @(posedge clk);
    #60 clock_on = 1'b0;
    #100 pd = 1'b1;
    #1 if (!apd || strobe || discharge || |sel || |trim_sel || |margin_sel) fail("stopped clock left the core on");
    #1000 clock_on = 1'b1;
    #20 pd = 1'b0;
    wait_done(120, cycles);

    // calibration read: every slot reads cal against the normal tap
    margin = 2'b11;
    cal_blown = 1'b1;
    pulse_pd;
    repeat (6) @(posedge clk); #1;
    if (sel !== 17'h10000 || margin_sel !== 3'b010) fail("calibration read must select cal and the normal tap");
    wait_done(60, cycles);
    if (word !== 16'hFFFF) fail($sformatf("calibration read gave %h", word));
    margin = 2'b10;
    trim = 4'd12;
    pulse_pd;
    repeat (6) @(posedge clk); #1;
    if (margin_sel !== 3'b100 || trim_sel !== 16'h8000) fail("high margin at trim 12 must apply code 15");
    wait_done(60, cycles);
    margin = 2'b01;
    trim = 4'd2;
    pulse_pd;
    repeat (6) @(posedge clk); #1;
    if (margin_sel !== 3'b001 || trim_sel !== 16'h0010) fail("low margin at trim 2 must apply code 4");
    wait_done(60, cycles);
    margin = 2'b00;
    trim = 4'd7;

    // reset mid-read clears word and done; released with pd low, a read starts
    fuses = 16'hA5A5;
    pulse_pd;
    repeat (20) @(posedge clk);
    #10 rst_n = 1'b0;
    #1 if (!apd || done || word !== 16'h0) fail("reset mid-read must power down and clear word and done");
    expect_known("after reset mid-read");
    #300 rst_n = 1'b1;
    wait_done(60, cycles);
    if (word !== 16'hA5A5) fail($sformatf("read after reset with pd low gave %h", word));

    $display("sequencer bench: %0d failures", failures);
    $display("failures = %0d", failures);
    $finish;
  end

  // bound on the whole bench
  initial begin
    #200000 fail("bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
