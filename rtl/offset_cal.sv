module offset_cal #(
  parameter int SETTLE_WORDS = 6,
  parameter int STEP_WORDS = 16
) (
  input  logic        wclk,
  input  logic        reset_n,
  input  logic        start,
  input  logic        abort,
  input  logic [63:0] word,
  output logic [95:0] trim,
  output logic        busy,
  output logic        done,
  output logic [15:0] fail_mask,
  output logic [15:0] at_end
);

  localparam int HALF = STEP_WORDS * 2;
  localparam int LAST_STEP = 7;

  // steps: +31, -31, 0, then magnitude bits 4 down to 0
  logic [2:0]  step;
  logic [3:0]  settle_left;
  logic [5:0]  words_left;
  logic        evaluate;
  logic [6:0]  ones [16];
  logic [6:0]  ones_plus [16];
  logic [15:0] polarity;
  logic [15:0] want_fewer;
  logic [15:0] sign;
  logic [4:0]  magnitude [16];
  logic [4:0]  trial_bit;
  logic [4:0]  next_trial_bit;
  logic [15:0] past;

  assign evaluate = busy && settle_left == 0 && words_left == 0;
  assign trial_bit = 5'd1 << (3'd7 - step);
  assign next_trial_bit = 5'd1 << (3'd6 - step);

  // overshoot of the 50% point
  always_comb begin
    for (int k = 0; k < 16; k++)
      past[k] = want_fewer[k] ? ones[k] < 7'(HALF) : ones[k] > 7'(HALF);
  end

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      step <= '0;
      settle_left <= '0;
      words_left <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      trim <= '0;
      polarity <= '0;
      want_fewer <= '0;
      sign <= '0;
      fail_mask <= '0;
      at_end <= '0;
      for (int k = 0; k < 16; k++) begin
        ones[k] <= '0;
        ones_plus[k] <= '0;
        magnitude[k] <= '0;
      end
    end else if (start) begin
      busy <= 1'b1;
      done <= 1'b0;
      step <= '0;
      settle_left <= 4'(SETTLE_WORDS);
      words_left <= 6'(STEP_WORDS);
      fail_mask <= '0;
      at_end <= '0;
      for (int k = 0; k < 16; k++) begin
        ones[k] <= '0;
        trim[6*k +: 6] <= 6'b011111;
      end
    end else if (abort) begin
      // a time-out leaves the trims where the search stopped
      busy <= 1'b0;
      done <= 1'b0;
    end else if (busy && settle_left != 0) begin
      settle_left <= settle_left - 4'd1;
    end else if (busy && words_left != 0) begin
      words_left <= words_left - 6'd1;
      for (int k = 0; k < 16; k++)
        ones[k] <= ones[k] + 7'(word[k]) + 7'(word[k+16]) + 7'(word[k+32]) + 7'(word[k+48]);
    end else if (evaluate) begin
      for (int k = 0; k < 16; k++) begin
        ones[k] <= '0;
        case (step)
          3'd0: begin
            ones_plus[k] <= ones[k];
            trim[6*k +: 6] <= 6'b111111;
          end
          3'd1: begin
            polarity[k] <= ones_plus[k] > ones[k];
            if (ones_plus[k] == ones[k])
              fail_mask[k] <= 1'b1;
            trim[6*k +: 6] <= 6'b000000;
          end
          3'd2: begin
            // a set sign bit gives the negative value
            want_fewer[k] <= ones[k] > 7'(HALF);
            sign[k] <= ~((ones[k] > 7'(HALF)) ^ polarity[k]);
            magnitude[k] <= '0;
            trim[6*k +: 6] <= {~((ones[k] > 7'(HALF)) ^ polarity[k]), 5'b10000};
          end
          default: begin
            if (!past[k]) begin
              magnitude[k] <= magnitude[k] | trial_bit;
              trim[6*k +: 6] <= {sign[k], magnitude[k] | trial_bit | next_trial_bit};
            end else begin
              trim[6*k +: 6] <= {sign[k], magnitude[k] | next_trial_bit};
            end
            if (step == 3'(LAST_STEP)) begin
              if ((magnitude[k] | (past[k] ? 5'd0 : trial_bit)) == 5'd31) begin
                fail_mask[k] <= 1'b1;
                at_end[k] <= 1'b1;
              end
              trim[6*k +: 6] <= {sign[k], magnitude[k] | (past[k] ? 5'd0 : trial_bit)};
            end
          end
        endcase
      end
      if (step == 3'(LAST_STEP)) begin
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        step <= step + 3'd1;
        settle_left <= 4'(SETTLE_WORDS);
        words_left <= 6'(STEP_WORDS);
      end
    end
  end

endmodule
