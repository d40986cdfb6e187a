module trim_decode (
  input  logic [5:0] code,
  output logic [9:0] select_n
);

  // select_n[4:0] drive the bank on setb and select_n[9:5] the bank on resetb, bit 0 first.
  // A positive code (code[5] low) switches its set bits on setb and a negative one on resetb,
  // so a magnitude of 0 selects nothing with either sign.
  assign select_n[4:0] = code[5] ? 5'b11111 : ~code[4:0];
  assign select_n[9:5] = code[5] ? ~code[4:0] : 5'b11111;

endmodule
