module prbs_gen (
  input  logic        wclk,
  input  logic        reset_n,
  input  logic        prbs31,
  input  logic        load,
  input  logic [30:0] seed,
  input  logic        enable,
  output logic [15:0] word,
  output logic [30:0] history
);

  // history[30] is the newest bit sent, word[0] the oldest of the next word
  logic [46:0] stream;

  always_comb begin
    stream = {16'b0, history};
    for (int n = 31; n < 47; n++)
      stream[n] = prbs31 ? stream[n - 31] ^ stream[n - 28] : stream[n - 7] ^ stream[n - 6];
  end

  assign word = stream[46:31];

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n)
      history <= '1;
    else if (load)
      history <= seed;
    else if (enable)
      history <= stream[46:16];
  end

endmodule
