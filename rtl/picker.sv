module picker #(
  parameter int SAMPLES_PER_BIT = 4
) (
  input  logic                     wclk,
  input  logic                     reset_n,
  input  logic [63:0]              word,
  input  logic                     acquire,
  output logic [64/SAMPLES_PER_BIT-1:0] data,
  output logic [$clog2(SAMPLES_PER_BIT)-1:0] edge_slot,
  output logic signed [9:0]        edge_sum,
  output logic [6:0]               edge_count
);

  localparam int BITS = 64 / SAMPLES_PER_BIT;
  localparam int SLOT_BITS = $clog2(SAMPLES_PER_BIT);
  localparam int HALF = SAMPLES_PER_BIT / 2;
  localparam int ACCUMULATOR_BITS = 12;

  logic                    last_sample;
  logic [63:0]             transitions;
  logic [6:0]              slot_count [SAMPLES_PER_BIT];
  logic [6:0]              rotated [SAMPLES_PER_BIT];
  logic signed [9:0]       sum_next;
  logic [6:0]              count_next;
  logic [ACCUMULATOR_BITS-1:0] accumulator [SAMPLES_PER_BIT];
  logic [ACCUMULATOR_BITS:0]   pair [SAMPLES_PER_BIT];
  logic [ACCUMULATOR_BITS:0]   candidate_pair [SAMPLES_PER_BIT];
  logic [SLOT_BITS-1:0]    candidate_slot [SAMPLES_PER_BIT];
  logic                    halve;
  logic [SLOT_BITS-1:0]    data_slot;
  logic [BITS-1:0]         data_next;

  // transitions, the first against the previous word
  assign transitions = word ^ {word[62:0], last_sample};

  // transitions per slot boundary
  always_comb begin
    for (int j = 0; j < SAMPLES_PER_BIT; j++) begin
      slot_count[j] = '0;
      for (int b = 0; b < BITS; b++)
        slot_count[j] = slot_count[j] + 7'(transitions[b * SAMPLES_PER_BIT + j]);
    end
  end

  // 2K per boundary: m = (slot - e) mod spb gives 2m - 1, wrapped past +spb/2
  always_comb begin
    for (int m = 0; m < SAMPLES_PER_BIT; m++)
      rotated[m] = slot_count[(int'(edge_slot) + m) % SAMPLES_PER_BIT];
    sum_next = '0;
    count_next = '0;
    for (int m = 0; m < SAMPLES_PER_BIT; m++) begin
      count_next = count_next + rotated[m];
      if (m > HALF)
        sum_next = sum_next + 10'(2 * m - 1 - 2 * SAMPLES_PER_BIT) * $signed({3'b0, rotated[m]});
      else
        sum_next = sum_next + 10'(2 * m - 1) * $signed({3'b0, rotated[m]});
    end
  end

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      last_sample <= 1'b0;
      edge_sum <= '0;
      edge_count <= '0;
    end else begin
      last_sample <= word[63];
      edge_sum <= sum_next;
      edge_count <= count_next;
    end
  end

  // phase acquisition
  always_comb begin
    halve = 1'b0;
    for (int j = 0; j < SAMPLES_PER_BIT; j++)
      halve = halve | accumulator[j][ACCUMULATOR_BITS-1];
  end

  always_comb begin
    for (int j = 0; j < SAMPLES_PER_BIT; j++) begin
      candidate_pair[j] = pair[j];
      candidate_slot[j] = SLOT_BITS'(j);
    end
    for (int level = 1; level <= SLOT_BITS; level++) begin
      for (int j = 0; j < SAMPLES_PER_BIT / 2; j++) begin
        if (j >= (SAMPLES_PER_BIT >> level)) begin
        end else if (candidate_pair[2*j+1] > candidate_pair[2*j]) begin
          candidate_pair[j] = candidate_pair[2*j+1];
          candidate_slot[j] = candidate_slot[2*j+1];
        end else begin
          candidate_pair[j] = candidate_pair[2*j];
          candidate_slot[j] = candidate_slot[2*j];
        end
      end
    end
  end

  // counts are halved together before they overflow, which keeps their ratio
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      for (int j = 0; j < SAMPLES_PER_BIT; j++) begin
        accumulator[j] <= '0;
        pair[j] <= '0;
      end
      edge_slot <= '0;
    end else if (acquire) begin
      for (int j = 0; j < SAMPLES_PER_BIT; j++) begin
        accumulator[j] <= (halve ? accumulator[j] >> 1 : accumulator[j])
                          + ACCUMULATOR_BITS'(slot_count[j]);
        pair[j] <= {1'b0, accumulator[j]} + {1'b0, accumulator[(j + 1) % SAMPLES_PER_BIT]};
      end
      edge_slot <= candidate_slot[0];
    end else begin
      for (int j = 0; j < SAMPLES_PER_BIT; j++) begin
        accumulator[j] <= '0;
        pair[j] <= '0;
      end
    end
  end

  // data select
  assign data_slot = edge_slot + SLOT_BITS'(HALF);

  always_comb begin
    for (int b = 0; b < BITS; b++)
      data_next[b] = word[b * SAMPLES_PER_BIT + int'(data_slot)];
  end

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n)
      data <= '0;
    else
      data <= data_next;
  end

endmodule
