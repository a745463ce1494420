// d_cosim wrapper for the read benches
// The Icarus shim passes at most 32 bits a port, so the outputs are split in three ports. In the
// XSPICE port list they follow in declaration order, most significant bit first.
`timescale 1ns/1ps

module noofuse_seq_cosim (
  input  logic [9:0]  din,
  output logic [22:0] dcore,
  output logic [15:0] dtrim,
  output logic [16:0] dword
);

  logic        apd, strobe, discharge, done;
  logic [16:0] sel;
  logic [15:0] trim_sel, word;
  logic [2:0]  margin_sel;

  noofuse_seq sequencer (
    .clk        (din[9]),
    .rst_n      (din[8]),
    .pd         (din[7]),
    .margin     (din[6:5]),
    .trim       (din[4:1]),
    .cmp        (din[0]),
    .apd        (apd),
    .strobe     (strobe),
    .discharge  (discharge),
    .sel        (sel),
    .trim_sel   (trim_sel),
    .margin_sel (margin_sel),
    .word       (word),
    .done       (done)
  );

  assign dcore = {apd, strobe, discharge, margin_sel, sel};
  assign dtrim = trim_sel;
  assign dword = {word, done};

endmodule
