// Read sequencer of the noofuse trim-word macro.
// A falling pd (or reset released with pd low) starts a read: the core is woken, given twelve
// cycles to bias up, then each of the sixteen fuses gets a settle cycle and a strobe cycle, and
// cmp is captured as the strobe cycle ends. In the second half of each strobe cycle the select is
// dropped and com is discharged, so every bit starts from the same state. Three cycles after the
// last capture the word is committed and done rises, unless pd was raised since the read started.
// A rising pd acts without the clock: it powers the core down, drops every select and clears done,
// and the abort reaches the state machine only through a two-flop synchroniser.
// At a margin read the trim code is mapped so that the 1.5 and 6 kOhm taps move by about the same
// fraction as the 3 kOhm tap (noofuse_pkg).

`timescale 1ns/1ps

module noofuse_seq
  import noofuse_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        pd,
  input  logic [1:0]  margin,
  input  logic [3:0]  trim,
  input  logic        cmp,
  output logic        apd,
  output logic        strobe,
  output logic        discharge,
  output logic [16:0] sel,
  output logic [15:0] trim_sel,
  output logic [2:0]  margin_sel,
  output logic [15:0] word,
  output logic        done
);

  localparam logic [3:0] WAKE_LAST   = 4'd11;  // twelve cycles of bias wake
  localparam logic [3:0] COMMIT_LAST = 4'd2;   // three cycles from the last capture to commit

  typedef enum logic [1:0] {IDLE, WAKE, READ, COMMIT} state_t;

  state_t      state;
  logic [3:0]  count;
  logic [3:0]  bit_index;
  logic        phase;
  logic        calibrate;
  logic [15:0] capture;
  logic        core_on;
  logic        strobe_q;
  logic        late;
  logic [16:0] sel_q;
  logic [15:0] trim_sel_q;
  logic [2:0]  margin_sel_q;
  logic        start;
  logic        abort;

  // pd level synchroniser, powered-down value after reset
  logic pd_meta, pd_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {pd_sync, pd_meta} <= 2'b11;
    else        {pd_sync, pd_meta} <= {pd_meta, pd};

  // Read request. Set at once by pd or reset so that a pulse between clock edges is never lost,
  // and cleared only when a read starts.
  logic request, request_meta, request_sync;
  wire  request_set = pd | ~rst_n;

  always_ff @(posedge clk or posedge request_set)
    if (request_set) request <= 1'b1;
    else if (start)  request <= 1'b0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)     {request_sync, request_meta} <= 2'b11;
    else if (start) {request_sync, request_meta} <= 2'b00;
    else            {request_sync, request_meta} <= {request_meta, request};

  assign start = (state == IDLE) && request_sync && !pd_sync;
  assign abort = (state != IDLE) && request_sync;

  // read state machine
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      count     <= '0;
      bit_index <= '0;
      phase     <= 1'b0;
      calibrate <= 1'b0;
      capture   <= '0;
      core_on   <= 1'b0;
      strobe_q  <= 1'b0;
    end else if (start) begin
      state     <= WAKE;
      count     <= '0;
      bit_index <= '0;
      phase     <= 1'b0;
      calibrate <= (margin == 2'b11);
      core_on   <= 1'b1;
    end else if (abort) begin
      state    <= IDLE;
      core_on  <= 1'b0;
      strobe_q <= 1'b0;
    end else begin
      case (state)
        WAKE:
          if (count == WAKE_LAST) begin
            state <= READ;
            count <= '0;
          end else begin
            count <= count + 1'b1;
          end

        READ:
          if (!phase) begin
            phase    <= 1'b1;
            strobe_q <= 1'b1;
          end else begin
            phase              <= 1'b0;
            strobe_q           <= 1'b0;
            capture[bit_index] <= cmp;
            if (bit_index == 4'd15) begin
              state   <= COMMIT;
              core_on <= 1'b0;
              count   <= '0;
            end else begin
              bit_index <= bit_index + 1'b1;
            end
          end

        COMMIT:
          if (count == COMMIT_LAST) state <= IDLE;
          else                          count <= count + 1'b1;

        default: state <= IDLE;
      endcase
    end

  // Commit one cycle after the last wait, from synchronised state only, so every bit of word and
  // done loads on the same decision.
  wire commit = (state == COMMIT) && (count == COMMIT_LAST) && !request_sync;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)      word <= '0;
    else if (commit) word <= capture;

  // done is held clear while a read is requested, so a stale word is never flagged after pd
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk or posedge request)
    if (request)     done <= 1'b0;
    else if (commit) done <= 1'b1;
  /* verilator lint_on SYNCASYNCNET */

  // selects, registered when a read starts
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sel_q        <= '0;
      trim_sel_q   <= '0;
      margin_sel_q <= '0;
    end else if (start) begin
      sel_q        <= (margin == 2'b11) ? 17'h10000 : 17'h00001;
      case (margin)
        2'b01: begin
          margin_sel_q <= 3'b001;
          trim_sel_q   <= 16'h0001 << low_margin_code(trim);
        end
        2'b10: begin
          margin_sel_q <= 3'b100;
          trim_sel_q   <= 16'h0001 << high_margin_code(trim);
        end
        default: begin
          margin_sel_q <= 3'b010;
          trim_sel_q   <= 16'h0001 << trim;
        end
      endcase
    end else if (abort || (state == READ && phase && bit_index == 4'd15)) begin
      sel_q        <= '0;
      trim_sel_q   <= '0;
      margin_sel_q <= '0;
    end else if (state == READ && phase && !calibrate) begin
      sel_q <= 17'h00001 << (bit_index + 1'b1);
    end

  // Second half of the strobe cycle. The comparator has decided by the falling clock edge, so the
  // select drops there and com is discharged until the edge that captures cmp and moves the select.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) late <= 1'b0;
    else        late <= phase;

  // Core controls drop without the clock when pd rises, so a stopped clock cannot hold the core on.
  assign apd        = request | ~core_on;
  assign strobe     = strobe_q & ~request;
  assign discharge  = late & phase & strobe_q & ~request;
  assign sel        = sel_q & {17{~request & ~discharge}};
  assign trim_sel   = trim_sel_q & {16{~request}};
  assign margin_sel = margin_sel_q & {3{~request}};

endmodule
