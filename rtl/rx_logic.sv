module rx_logic (
  input  logic        wclk,
  input  logic        rst_n,
  input  logic [63:0] samples,
  input  logic        idle,
  output logic [2:0]  band,
  output logic [6:0]  fine,
  output logic [95:0] trim,
  output logic        ctle_en,
  output logic        samp_en,
  output logic        cal_short,
  output logic [15:0] data,
  output logic        data_valid,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  output logic        locked,
  output logic        fail
);

  localparam int POWER_UP_WORDS = 16;

  typedef enum logic [2:0] {
    RESET = 3'd0,
    POWER_UP = 3'd1,
    OFFSET = 3'd2,
    TRAIN = 3'd3,
    LOCKED = 3'd4,
    FAILED = 3'd5
  } state_t;

  state_t      state;
  logic [1:0]  reset_sync;
  logic        reset_n;
  logic [63:0] word;
  logic [4:0]  wait_left;

  logic        acquire;
  logic [1:0]  edge_slot;
  logic signed [9:0] edge_sum;
  logic [6:0]  edge_count;

  logic        offset_busy;
  logic        offset_done;
  logic [15:0] offset_fail_mask;

  logic        cdr_start;
  logic        cdr_tracking;
  logic        cdr_failed;
  logic [1:0]  cdr_fail_cause;
  logic [3:0]  cdr_state;
  logic [6:0]  search_result;
  logic [10:0] average_code;
  logic [8:0]  gain;
  logic [12:0] count_mid;
  logic [12:0] count_max;
  logic [2:0]  fail_cause;

  // reset release
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  // rst_n also clears directly, so the outputs are known during reset before any wclk edge
  assign reset_n = reset_sync[1] & rst_n;

  // sample capture
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n)
      word <= '0;
    else
      word <= samples;
  end

  picker #(.SAMPLES_PER_BIT(4)) picker (
    .wclk       (wclk),
    .reset_n    (reset_n),
    .word       (word),
    .acquire    (acquire),
    .data       (data),
    .edge_slot  (edge_slot),
    .edge_sum   (edge_sum),
    .edge_count (edge_count)
  );

  offset_cal offset_cal (
    .wclk      (wclk),
    .reset_n   (reset_n),
    .start     (state == OFFSET && !offset_busy && !offset_done),
    .word      (word),
    .trim      (trim),
    .busy      (offset_busy),
    .done      (offset_done),
    .fail_mask (offset_fail_mask)
  );

  assign cdr_start = state == TRAIN;

  cdr #(.BITS_PER_WORD(16)) cdr (
    .wclk          (wclk),
    .reset_n       (reset_n),
    .start         (cdr_start),
    .edge_sum      (edge_sum),
    .edge_count    (edge_count),
    .acquire       (acquire),
    .band          (band),
    .fine          (fine),
    .tracking      (cdr_tracking),
    .failed        (cdr_failed),
    .fail_cause    (cdr_fail_cause),
    .state_code    (cdr_state),
    .search_result (search_result),
    .average_code  (average_code),
    .gain          (gain),
    .count_mid     (count_mid),
    .count_max     (count_max)
  );

  // training order
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      state <= RESET;
      wait_left <= '0;
      ctle_en <= 1'b0;
      samp_en <= 1'b0;
      cal_short <= 1'b0;
      locked <= 1'b0;
      data_valid <= 1'b0;
      fail <= 1'b0;
    end else begin
      case (state)
        RESET: begin
          state <= POWER_UP;
          wait_left <= 5'(POWER_UP_WORDS);
          ctle_en <= 1'b1;
          samp_en <= 1'b1;
          cal_short <= 1'b1;
        end
        POWER_UP: begin
          if (wait_left == 0)
            state <= OFFSET;
          else
            wait_left <= wait_left - 5'd1;
        end
        OFFSET: begin
          if (offset_done) begin
            cal_short <= 1'b0;
            if (offset_fail_mask != 0) begin
              state <= FAILED;
              fail <= 1'b1;
            end else begin
              state <= TRAIN;
            end
          end
        end
        TRAIN: begin
          if (cdr_failed) begin
            state <= FAILED;
            fail <= 1'b1;
          end else if (cdr_tracking) begin
            state <= LOCKED;
            locked <= 1'b1;
            data_valid <= 1'b1;
          end
        end
        default: ;
      endcase
    end
  end

  assign fail_cause = {cdr_fail_cause, offset_fail_mask != 0};

  // status read-out, one word after the address
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        6'h00: reg_rdata <= {4'b0, idle, edge_slot, cdr_state, fail, locked, state};
        6'h01: reg_rdata <= {13'b0, fail_cause};
        6'h02: reg_rdata <= {13'b0, band};
        6'h03: reg_rdata <= {9'b0, fine};
        6'h04: reg_rdata <= {5'b0, average_code};
        6'h05: reg_rdata <= {7'b0, gain};
        6'h06: reg_rdata <= {14'b0, edge_slot};
        6'h07: reg_rdata <= offset_fail_mask;
        6'h08: reg_rdata <= {3'b0, count_mid};
        6'h09: reg_rdata <= {3'b0, count_max};
        6'h0a: reg_rdata <= {9'b0, search_result};
        default: begin
          if (reg_addr[5:4] == 2'b01)
            reg_rdata <= {10'b0, trim[6*reg_addr[3:0] +: 6]};
          else
            reg_rdata <= '0;
        end
      endcase
    end
  end

endmodule
