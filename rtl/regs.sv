module regs (
  input  logic        wclk,
  input  logic        reset_n,
  input  logic [5:0]  addr,
  input  logic [15:0] wdata,
  input  logic        we,
  output logic [15:0] rdata,

  output logic        half_rate_request,
  output logic        prbs_enable,
  output logic        prbs31,
  output logic        idle_request,
  output logic        retrain,
  output logic [2:0]  alpha_shift,
  output logic [7:0]  wake_settle,
  output logic [15:0] timeout_offset,
  output logic [15:0] timeout_band,
  output logic [15:0] timeout_fine,
  output logic [15:0] timeout_gain,
  output logic [15:0] timeout_acquire,
  output logic [15:0] timeout_delimiter,
  output logic [15:0] timeout_wake,
  output logic [15:0] signal_words,
  output logic [15:0] lock_words,

  input  logic [3:0]  state,
  input  logic        locked,
  input  logic        fail,
  input  logic        data_valid,
  input  logic        half_rate,
  input  logic        idle,
  input  logic [2:0]  edge_slot,
  input  logic [3:0]  cdr_step,
  input  logic [15:0] fail_cause,
  input  logic [2:0]  band,
  input  logic [6:0]  fine,
  input  logic [10:0] average_code,
  input  logic [8:0]  gain,
  input  logic [15:0] offset_fail_mask,
  input  logic [12:0] count_mid,
  input  logic [12:0] count_max,
  input  logic [6:0]  search_result,
  input  logic [3:0]  delimiter_offset,
  input  logic        delimiter_found,
  input  logic        prbs_locked,
  input  logic [15:0] prbs_errors,
  input  logic [7:0]  match_up,
  input  logic [7:0]  match_down,
  input  logic [7:0]  return_up,
  input  logic [7:0]  return_down,
  input  logic [95:0] trim
);

  logic [15:0] control;
  logic [15:0] value;

  assign half_rate_request = control[0];
  assign prbs_enable = control[1];
  assign prbs31 = control[2];
  assign idle_request = control[3];

  // writable registers
  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      control <= '0;
      retrain <= 1'b0;
      alpha_shift <= 3'd6;
      wake_settle <= 8'd2;
      timeout_offset <= 16'd512;
      timeout_band <= 16'd256;
      timeout_fine <= 16'd1536;
      timeout_gain <= 16'd10240;
      timeout_acquire <= 16'd64;
      timeout_delimiter <= 16'd16384;
      timeout_wake <= 16'd64;
      signal_words <= 16'd8;
      lock_words <= 16'd64;
    end else begin
      retrain <= we && addr == 6'h00 && wdata[4];
      if (we) begin
        case (addr)
          6'h00: control <= {12'b0, wdata[3:0]};
          6'h01: alpha_shift <= wdata[2:0];
          6'h02: wake_settle <= wdata[7:0];
          6'h03: timeout_offset <= wdata;
          6'h04: timeout_band <= wdata;
          6'h05: timeout_fine <= wdata;
          6'h06: timeout_gain <= wdata;
          6'h07: timeout_acquire <= wdata;
          6'h08: timeout_delimiter <= wdata;
          6'h09: timeout_wake <= wdata;
          6'h0A: signal_words <= wdata;
          6'h0B: lock_words <= wdata;
          default: ;
        endcase
      end
    end
  end

  // read multiplexer
  always_comb begin
    case (addr)
      6'h00: value = control;
      6'h01: value = {13'b0, alpha_shift};
      6'h02: value = {8'b0, wake_settle};
      6'h03: value = timeout_offset;
      6'h04: value = timeout_band;
      6'h05: value = timeout_fine;
      6'h06: value = timeout_gain;
      6'h07: value = timeout_acquire;
      6'h08: value = timeout_delimiter;
      6'h09: value = timeout_wake;
      6'h0A: value = signal_words;
      6'h0B: value = lock_words;
      6'h10: value = {cdr_step, edge_slot, idle, half_rate, data_valid, fail, locked, state};
      6'h11: value = fail_cause;
      6'h12: value = {13'b0, band};
      6'h13: value = {9'b0, fine};
      6'h14: value = {5'b0, average_code};
      6'h15: value = {7'b0, gain};
      6'h16: value = {13'b0, edge_slot};
      6'h17: value = offset_fail_mask;
      6'h18: value = {3'b0, count_mid};
      6'h19: value = {3'b0, count_max};
      6'h1A: value = {9'b0, search_result};
      6'h1B: value = {11'b0, delimiter_found, delimiter_offset};
      6'h1C: value = {15'b0, prbs_locked};
      6'h1D: value = prbs_errors;
      6'h1E: value = {8'b0, match_up};
      6'h1F: value = {8'b0, match_down};
      6'h30: value = {8'b0, return_up};
      6'h31: value = {8'b0, return_down};
      default: value = addr[5:4] == 2'b10 ? {10'b0, 6'(trim >> (6 * addr[3:0]))} : 16'h0000;
    endcase
  end

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n)
      rdata <= '0;
    else
      rdata <= value;
  end

endmodule
