// Bench that does not compile
module noofuse_seq_model_tb;
  initial $display("failures = 0")
endmodule
