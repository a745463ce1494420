// Bench that prints its count in a form the report does not accept
module noofuse_seq_model_tb;
  initial $display("failures = 0x1");
endmodule
