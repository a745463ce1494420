// Timing and undefined decisions of the core model
`timescale 1ns / 1ps

module model_timing_bench;

  logic        apd = 1'b1;
  logic        strobe = 1'b0;
  logic        discharge = 1'b0;
  logic [16:0] sel = 17'b1;
  logic [15:0] trim_sel = 16'b1 << 7;
  logic [2:0]  margin_sel = 3'b010;
  logic        cmp;
  int          failures = 0;

  noofuse_core_model core (.*);

  task automatic expect_cmp(input logic want, input string what);
    if (cmp !== want) begin
      $display("FAIL %s: cmp %b, want %b", what, cmp, want);
      failures++;
    end
  endtask

  // one strobe of 100 ns, cmp checked just before and after the decision time
  task automatic strobe_once(input logic early, input logic late, input string what);
    strobe = 1'b1;
    #(core.decision_ns - 0.5);
    expect_cmp(early, {what, ", before the decision"});
    #1.0;
    expect_cmp(late, {what, ", after the decision"});
    #(99.5 - core.decision_ns);
    strobe = 1'b0;
    #100;
    expect_cmp(late, {what, ", held after the strobe"});
  endtask

  initial begin
    core.fuse_ohm[0] = 10000.0;
    core.fuse_ohm[1] = 1000.0;
    #200;
    strobe_once(1'bx, 1'bx, "powered down");

    apd = 1'b0;
    #(core.wake_ns - 50);
    strobe_once(1'bx, 1'bx, "still waking");

    #500;
    strobe_once(1'bx, 1'b1, "blown fuse");
    sel = 17'b10;
    #(core.settle_ns + 10);
    strobe_once(1'b1, 1'b0, "intact fuse");

    sel = 17'b1;
    #(core.settle_ns - 10);
    strobe_once(1'b0, 1'bx, "channel still settling");

    #200;
    sel = 17'b11;
    #200;
    strobe_once(1'bx, 1'bx, "two channels");
    sel = 17'b10;
    trim_sel = '0;
    #200;
    strobe_once(1'bx, 1'bx, "no trim tap");
    trim_sel = 16'b1 << 7;
    margin_sel = 3'b110;
    #200;
    strobe_once(1'bx, 1'bx, "two margin taps");
    margin_sel = 3'b010;
    #200;
    strobe_once(1'bx, 1'b0, "intact fuse again");

    strobe = 1'b1;
    #(core.decision_ns / 2);
    strobe = 1'b0;
    #100;
    expect_cmp(1'bx, "strobe shorter than the decision");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
