// Reset test of the read sequencer: unknown outputs after reset from an unknown start
`timescale 1ns/1ps

module noofuse_seq_reset_tb;

  localparam real PERIOD_NS = 100.0;
  localparam int  CYCLES    = 6000;

  logic        clk = 1'bx;
  logic        rst_n = 1'bx;
  logic        pd = 1'bx;
  logic [1:0]  margin = 2'bxx;
  logic [3:0]  trim = 4'bxxxx;
  logic        cmp = 1'bx;
  logic        apd, strobe, discharge, done;
  logic [16:0] sel;
  logic [15:0] trim_sel, word;
  logic [2:0]  margin_sel;

  noofuse_seq dut (.*);

  logic clock_on = 1'b0;
  always #(PERIOD_NS / 2) if (clock_on) clk = (clk === 1'b1) ? 1'b0 : 1'b1;

  integer seed = 7411;

  function automatic int random_between(input int low, input int high);
    random_between = low + ($random(seed) & 32'h7fffffff) % (high - low + 1);
  endfunction

  // Outputs are judged bit by bit, because Icarus 13 can report a known concatenation as unknown to
  // $isunknown.
  localparam int BITS = 56;
  logic [BITS-1:0] outputs, unknown = '0;
  logic            counting = 1'b0;

  assign outputs = {apd, strobe, discharge, sel, trim_sel, margin_sel, word, done};

  initial begin
    #0.5;
    forever begin
      if (counting)
        for (int index = 0; index < BITS; index++)
          if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) unknown[index] = 1'b1;
      @(outputs or counting or clk);
      #0.5;
    end
  end

  // A read strobes sixteen times, so cmp moves while strobe is high as well as between strobes.
  always @(posedge clk) if (counting) begin
    #(random_between(5, 45));
    if (random_between(0, 2) == 0) cmp = random_between(0, 1);
  end

  int cycle = 0;
  always @(posedge clk) cycle++;

  initial begin
    // Every output must start unknown, or the test would not show what reset clears.
    #1;
    for (int index = 0; index < BITS; index++)
      if (outputs[index] === 1'b0 || outputs[index] === 1'b1) begin
        $display("reset test: output bit %0d known before reset, so the start is not unknown", index);
        $finish;
      end

    // reset with every other input unknown, then the clock and legal inputs under reset
    #9 rst_n = 1'b0;
    #1 counting = 1'b1;
    #200 clock_on = 1'b1;
    #300;
    pd = 1'b1;
    margin = 2'b00;
    trim = 4'd7;
    cmp = 1'b0;
    repeat (3) @(posedge clk);
    #(random_between(5, 95)) rst_n = 1'b1;

    // random legal stimulus, every wait counted in clock cycles
    while (cycle < CYCLES) begin
      case (random_between(0, 9))
        0, 1, 2: begin
          #(random_between(2, 95)) pd = 1'b1;
          #(random_between(30, 400)) pd = 1'b0;
        end
        3: begin
          #(random_between(2, 95)) margin = random_between(0, 3);
          trim = random_between(0, 15);
        end
        4: begin
          #(random_between(2, 95)) rst_n = 1'b0;
          #(random_between(30, 300)) rst_n = 1'b1;
        end
        5: begin
          #(random_between(2, 95)) clock_on = 1'b0;
          if (random_between(0, 1)) pd = 1'b1;
          #(random_between(100, 800)) clock_on = 1'b1;
          #(random_between(2, 95)) pd = 1'b0;
        end
        default: repeat (random_between(1, 60)) @(posedge clk);
      endcase
      @(posedge clk);
    end

    $display("reset test: %0d clock cycles", cycle);
    for (int index = 0; index < BITS; index++)
      if (unknown[index]) $display("FAIL output bit %0d of {apd, strobe, discharge, sel, trim_sel, margin_sel, word, done} was unknown", index);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
