module sigma_delta (
  input  logic        wclk,
  input  logic        reset_n,
  input  logic [10:0] code,
  output logic [6:0]  fine
);

  logic [3:0] residue;
  logic [4:0] sum;
  logic [7:0] rounded;

  assign sum = {1'b0, residue} + {1'b0, code[3:0]};
  assign rounded = {1'b0, code[10:4]} + {7'b0, sum[4]};

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      residue <= '0;
      fine <= 7'd64;
    end else begin
      residue <= sum[3:0];
      fine <= rounded[7] ? 7'd127 : rounded[6:0];
    end
  end

endmodule
