module cdr #(
  parameter int BITS_PER_WORD = 16,
  parameter int SETTLE_WORDS = 6,
  parameter int ACQUIRE_WORDS = 16,
  parameter int ALPHA_SHIFT = 5,
  parameter int AVERAGE_SHIFT = 6
) (
  input  logic              wclk,
  input  logic              reset_n,
  input  logic              start,
  input  logic signed [9:0] edge_sum,
  input  logic [6:0]        edge_count,
  output logic              acquire,
  output logic [2:0]        band,
  output logic [6:0]        fine,
  output logic              tracking,
  output logic              failed,
  output logic [1:0]        fail_cause,
  output logic [3:0]        state_code,
  output logic [6:0]        search_result,
  output logic [10:0]       average_code,
  output logic [8:0]        gain,
  output logic [12:0]       count_mid,
  output logic [12:0]       count_max
);

  localparam int BAND_WINDOW = 16;
  localparam int FINE_WINDOW = 64;
  localparam logic [12:0] BAND_TARGET = 13'(BAND_WINDOW * BITS_PER_WORD);
  localparam logic [12:0] FINE_TARGET = 13'(FINE_WINDOW * BITS_PER_WORD);
  localparam int EDGE_MARGIN = 16;
  localparam logic [12:0] GAIN_NUMERATOR = 13'((BITS_PER_WORD / 4) << (15 - ALPHA_SHIFT));
  localparam int AVERAGE_BITS = 11 + AVERAGE_SHIFT;
  localparam logic signed [AVERAGE_BITS+1:0] AVERAGE_HALF = 1 << (AVERAGE_SHIFT - 1);

  typedef enum logic [3:0] {
    IDLE = 4'd0,
    BAND_SEARCH = 4'd1,
    FINE_SEARCH = 4'd2,
    GAIN_MID = 4'd3,
    GAIN_MAX = 4'd4,
    GAIN_DIVIDE = 4'd5,
    GAIN_TABLE = 4'd6,
    ACQUIRE = 4'd7,
    TRACK = 4'd8,
    FAIL = 4'd9
  } state_t;

  state_t state;
  assign state_code = state;

  // window counter
  logic [3:0]  settle_left;
  logic [6:0]  words_left;
  logic [12:0] window_count;
  logic        measuring;
  logic        counting;
  logic        window_ready;

  assign counting = measuring && settle_left == 0 && words_left != 0;
  assign window_ready = measuring && settle_left == 0 && words_left == 0;
  assign acquire = state == ACQUIRE && counting;

  // search registers
  logic [6:0]  search_code;
  logic [2:0]  bit_index;
  logic [12:0] previous_count;
  logic        band_moved;
  logic [2:0]  saved_band;
  logic [6:0]  saved_fine;
  logic [6:0]  trial_result;
  logic [6:0]  kept_fine;
  logic [2:0]  kept_band;
  logic        keep_bit;

  // gain division
  logic [12:0] divisor;
  logic [12:0] dividend;
  logic [12:0] remainder;
  logic [12:0] quotient;
  logic [3:0]  divide_index;
  logic [13:0] shifted;
  logic        fits;

  // tracking
  logic [10:0] code;
  logic [AVERAGE_BITS-1:0] average;
  logic        have_sign;
  logic        last_negative;
  logic        restart;
  logic [7:0]  magnitude;
  logic [10:0] reciprocal;
  logic [10:0] reciprocal_table [128];
  logic [18:0] error_product;
  logic [4:0]  error;
  logic        error_negative;
  logic        error_zero;
  logic [6:0]  step_table [25];
  logic [13:0] table_sum;
  logic [4:0]  table_index;
  logic [6:0]  step;
  logic [6:0]  largest_step;
  logic [10:0] base_low;
  logic [10:0] base_high;
  logic [10:0] code_limited;
  logic [10:0] average_limited;
  logic [10:0] code_next;
  logic signed [AVERAGE_BITS+1:0] average_delta;

  function automatic logic [6:0] distance_to_end(input logic [6:0] value);
    return value < 7'd64 ? value : 7'd127 - value;
  endfunction

  // sar step and band move choice
  assign keep_bit = window_count <= FINE_TARGET;
  assign trial_result = keep_bit ? search_code : search_result;
  always_comb begin
    kept_fine = trial_result;
    kept_band = band;
    if (band_moved && distance_to_end(saved_fine) > distance_to_end(trial_result)) begin
      kept_fine = saved_fine;
      kept_band = saved_band;
    end
  end

  // mean edge error in 1/16 step, |E| = |sum of 2K| / (2 count) <= 3/2
  assign reciprocal_table[0] = '0;
  for (genvar c = 1; c < 128; c++) begin : g_reciprocal
    assign reciprocal_table[c] = 11'((2048 / c + 1) / 2);
  end
  assign reciprocal = reciprocal_table[edge_count];
  assign magnitude = edge_sum[9] ? 8'(-edge_sum) : edge_sum[7:0];
  assign error_product = magnitude * reciprocal;
  assign error = error_product[11:7] + 5'(error_product[6]);
  assign error_negative = edge_sum[9];
  assign error_zero = edge_sum == 0;

  // the base is clamped before the step is added, which keeps the clamp off the error path
  assign largest_step = step_table[24];
  assign base_low = average_code < 11'd128 ? 11'(largest_step) : average_code - 11'd128 + 11'(largest_step);
  assign base_high = average_code > 11'd1919 ? 11'd2047 - 11'(largest_step) : average_code + 11'd128 - 11'(largest_step);
  assign code_limited = code < base_low ? base_low : code > base_high ? base_high : code;
  assign average_limited = average_code < base_low ? base_low : average_code > base_high ? base_high : average_code;

  // code step in 1/16 code, restarted from the average when the error changes sign
  assign restart = have_sign && !error_zero && error_negative != last_negative;
  assign step = step_table[error];
  assign code_next = (restart ? average_limited : code_limited) + (error_negative ? -11'(step) : 11'(step));

  // rounded both ways, so the average settles on the code and not a step below it
  assign average_code = average[AVERAGE_BITS-1:AVERAGE_SHIFT] + 11'(average[AVERAGE_SHIFT-1]);
  assign average_delta = $signed({2'b0, code, {AVERAGE_SHIFT{1'b0}}}) - $signed({2'b0, average})
                         + AVERAGE_HALF;

  // restoring divider, one quotient bit per word
  assign shifted = {remainder, dividend[12]};
  assign fits = shifted >= {1'b0, divisor};

  sigma_delta modulator (
    .wclk    (wclk),
    .reset_n (reset_n),
    .code    (state == TRACK ? code_next : {search_code, 4'b0}),
    .fine    (fine)
  );

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      state <= IDLE;
      settle_left <= '0;
      words_left <= '0;
      window_count <= '0;
      measuring <= 1'b0;
      band <= '0;
      search_code <= 7'd64;
      search_result <= '0;
      bit_index <= '0;
      previous_count <= '0;
      band_moved <= 1'b0;
      saved_band <= '0;
      saved_fine <= '0;
      count_mid <= '0;
      count_max <= '0;
      divisor <= '0;
      dividend <= '0;
      remainder <= '0;
      quotient <= '0;
      divide_index <= '0;
      gain <= '0;
      table_index <= '0;
      table_sum <= '0;
      for (int j = 0; j < 25; j++)
        step_table[j] <= '0;
      code <= 11'd1024;
      average <= AVERAGE_BITS'(1024) << AVERAGE_SHIFT;
      have_sign <= 1'b0;
      last_negative <= 1'b0;
      tracking <= 1'b0;
      failed <= 1'b0;
      fail_cause <= '0;
    end else begin
      if (measuring) begin
        if (settle_left != 0) begin
          settle_left <= settle_left - 4'd1;
        end else if (words_left != 0) begin
          window_count <= window_count + 13'(edge_count);
          words_left <= words_left - 7'd1;
        end else begin
          measuring <= 1'b0;
        end
      end

      case (state)
        IDLE: begin
          if (start) begin
            state <= BAND_SEARCH;
            band <= '0;
            search_code <= 7'd64;
            measuring <= 1'b1;
            settle_left <= 4'(SETTLE_WORDS);
            words_left <= 7'(BAND_WINDOW);
            window_count <= '0;
          end
        end

        // bands from the slowest up until the count says fast
        BAND_SEARCH: begin
          if (window_ready) begin
            // band 7 is kept when still slow, and the fine search then decides whether it reaches
            if (window_count > BAND_TARGET && band != 3'd7) begin
              previous_count <= window_count;
              band <= band + 3'd1;
              measuring <= 1'b1;
              settle_left <= 4'(SETTLE_WORDS);
              words_left <= 7'(BAND_WINDOW);
              window_count <= '0;
            end else begin
              if (band != 0 && window_count <= BAND_TARGET
                  && previous_count - BAND_TARGET < BAND_TARGET - window_count)
                band <= band - 3'd1;
              state <= FINE_SEARCH;
              search_result <= '0;
              bit_index <= 3'd6;
              search_code <= 7'd64;
              measuring <= 1'b1;
              settle_left <= 4'(SETTLE_WORDS);
              words_left <= 7'(FINE_WINDOW);
              window_count <= '0;
            end
          end
        end

        // a set fine bit slows the ring, so a bit is kept while the ring is not slow
        FINE_SEARCH: begin
          if (window_ready) begin
            if (bit_index != 0) begin
              search_result <= trial_result;
              search_code <= trial_result | (7'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
              measuring <= 1'b1;
              settle_left <= 4'(SETTLE_WORDS);
              words_left <= 7'(FINE_WINDOW);
              window_count <= '0;
            end else if (!band_moved && trial_result < 7'(EDGE_MARGIN) && band != 3'd7) begin
              band_moved <= 1'b1;
              saved_band <= band;
              saved_fine <= trial_result;
              band <= band + 3'd1;
              search_result <= '0;
              bit_index <= 3'd6;
              search_code <= 7'd64;
              measuring <= 1'b1;
              settle_left <= 4'(SETTLE_WORDS);
              words_left <= 7'(FINE_WINDOW);
              window_count <= '0;
            end else if (!band_moved && trial_result > 7'(127 - EDGE_MARGIN) && band != 3'd0) begin
              band_moved <= 1'b1;
              saved_band <= band;
              saved_fine <= trial_result;
              band <= band - 3'd1;
              search_result <= '0;
              bit_index <= 3'd6;
              search_code <= 7'd64;
              measuring <= 1'b1;
              settle_left <= 4'(SETTLE_WORDS);
              words_left <= 7'(FINE_WINDOW);
              window_count <= '0;
            end else begin
              band <= kept_band;
              search_result <= kept_fine;
              if (kept_fine == 7'd0 || kept_fine == 7'd127) begin
                state <= FAIL;
                failed <= 1'b1;
                fail_cause[0] <= 1'b1;
              end else begin
                state <= GAIN_MID;
                search_code <= 7'd64;
                measuring <= 1'b1;
                settle_left <= 4'(SETTLE_WORDS);
                words_left <= 7'(FINE_WINDOW);
                window_count <= '0;
              end
            end
          end
        end

        GAIN_MID: begin
          if (window_ready) begin
            count_mid <= window_count;
            state <= GAIN_MAX;
            search_code <= 7'd0;
            measuring <= 1'b1;
            settle_left <= 4'(SETTLE_WORDS);
            words_left <= 7'(FINE_WINDOW);
            window_count <= '0;
          end
        end

        GAIN_MAX: begin
          if (window_ready) begin
            count_max <= window_count;
            if (window_count >= count_mid) begin
              state <= FAIL;
              failed <= 1'b1;
              fail_cause[1] <= 1'b1;
            end else begin
              state <= GAIN_DIVIDE;
              divisor <= count_mid - window_count;
              dividend <= GAIN_NUMERATOR + ((count_mid - window_count) >> 1);
              remainder <= '0;
              quotient <= '0;
              divide_index <= 4'd13;
              search_code <= search_result;
            end
          end
        end

        // gain = round(numerator / (count_mid - count_max)), saturated
        GAIN_DIVIDE: begin
          if (divide_index != 0) begin
            remainder <= fits ? 13'(shifted - {1'b0, divisor}) : shifted[12:0];
            quotient <= {quotient[11:0], fits};
            dividend <= dividend << 1;
            divide_index <= divide_index - 4'd1;
          end else begin
            gain <= quotient > 13'd511 ? 9'd511 : quotient[8:0];
            state <= GAIN_TABLE;
            table_index <= '0;
            table_sum <= 14'd64;
          end
        end

        // step for each error value, round(j gain / 128), so tracking needs no multiplier
        GAIN_TABLE: begin
          step_table[table_index] <= table_sum[13:7];
          table_sum <= table_sum + 14'(gain);
          table_index <= table_index + 5'd1;
          if (table_index == 5'd24) begin
            state <= ACQUIRE;
            measuring <= 1'b1;
            settle_left <= 4'(SETTLE_WORDS);
            words_left <= 7'(ACQUIRE_WORDS);
            window_count <= '0;
          end
        end

        ACQUIRE: begin
          if (window_ready) begin
            state <= TRACK;
            tracking <= 1'b1;
            code <= {search_result, 4'b0};
            average <= AVERAGE_BITS'({search_result, 4'b0}) << AVERAGE_SHIFT;
            have_sign <= 1'b0;
          end
        end

        TRACK: begin
          code <= code_next;
          average <= AVERAGE_BITS'($signed({2'b0, average}) + (average_delta >>> AVERAGE_SHIFT));
          if (!error_zero) begin
            have_sign <= 1'b1;
            last_negative <= error_negative;
          end
        end

        default: ;
      endcase
    end
  end

endmodule
