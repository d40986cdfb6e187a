module delimiter #(
  parameter logic [15:0] PATTERN = 16'hF0B4
) (
  input  logic        wclk,
  input  logic        reset_n,
  input  logic        search,
  input  logic [15:0] data,
  input  logic        data_strobe,
  output logic        match,
  output logic        found,
  output logic [3:0]  offset
);

  logic [15:0] previous;
  logic [31:0] recent;
  logic        searching;
  logic        hit;
  logic [3:0]  hit_offset;

  function automatic logic [15:0] reversed(input logic [15:0] value);
    for (int j = 0; j < 16; j++)
      reversed[j] = value[15 - j];
  endfunction

  // bit 0 is the oldest, and the pattern is sent bit 15 first
  localparam logic [15:0] ARRIVAL = reversed(PATTERN);

  assign recent = {data, previous};

  // every start that ends in this word, earliest first
  always_comb begin
    hit = 1'b0;
    hit_offset = '0;
    for (int start = 16; start >= 1; start--) begin
      if (recent[start +: 16] == ARRIVAL) begin
        hit = 1'b1;
        hit_offset = 4'(start);
      end
    end
  end

  assign match = search && data_strobe && hit && !(searching && found);

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      previous <= '0;
      searching <= 1'b0;
      found <= 1'b0;
      offset <= '0;
    end else begin
      searching <= search;
      if (data_strobe)
        previous <= data;
      if (search && !searching) begin
        found <= match;
        offset <= match ? hit_offset : 4'd0;
      end else if (match) begin
        found <= 1'b1;
        offset <= hit_offset;
      end
    end
  end

endmodule
