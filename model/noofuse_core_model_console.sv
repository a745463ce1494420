// Core model driven one read at a time from standard input, for the model bench
`timescale 1ns / 1ps

module noofuse_core_model_console;

  localparam int STDIN = 32'h8000_0000;

  logic        apd = 1'b1;
  logic        strobe = 1'b0;
  logic        discharge = 1'b0;
  logic [16:0] sel = '0;
  logic [15:0] trim_sel = '0;
  logic [2:0]  margin_sel = '0;
  logic        cmp;

  noofuse_core_model core (.*);

  // Commands, each answered by its result and then "ready":
  //   parameters FILE                   load a parameter file
  //   read CHANNEL MARGIN CODE OHMS      one strobe on channel 0..16, margin 0..2, trim code 0..15
  //   quit
  initial begin
    string line;
    string command;
    string file;
    int    channel;
    int    margin;
    int    code;
    real   ohms;

    #1 apd = 1'b0;
    while ($fgets(line, STDIN) > 0) begin
      if ($sscanf(line, "%s", command) != 1) continue;
      if (command == "parameters") begin
        if ($sscanf(line, "%s %s", command, file) != 2) $fatal(1, "console: '%s'", line);
        core.load_parameters(file);
      end else if (command == "read") begin
        if ($sscanf(line, "%s %d %d %d %f", command, channel, margin, code, ohms) != 5
            || channel < 0 || channel > 16 || margin < 0 || margin > 2 || code < 0 || code > 15) begin
          $fatal(1, "console: '%s'", line);
        end
        sel = 17'b1 << channel;
        margin_sel = 3'b1 << margin;
        trim_sel = 16'b1 << code;
        core.fuse_ohm[channel] = ohms;

        // wait out the wake on the first read and the settle on every read
        #(core.wake_ns + core.settle_ns + 10.0);
        strobe = 1'b1;
        #(core.decision_ns + 10.0);
        strobe = 1'b0;
        #10;
        $display("cmp = %b", cmp);
      end else if (command == "quit") begin
        $finish;
      end else begin
        $fatal(1, "console: unknown command '%s'", line);
      end
      $display("ready");
      $fflush;
    end
    $finish;
  end

endmodule
