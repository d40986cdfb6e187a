module sequencer #(
  parameter int POWER_UP_WORDS = 16
) (
  input  logic        wclk,
  input  logic        reset_n,
  input  logic        idle_request,
  input  logic        retrain,
  input  logic        half_rate_request,
  input  logic [15:0] timeout_offset,
  input  logic [15:0] timeout_band,
  input  logic [15:0] timeout_fine,
  input  logic [15:0] timeout_gain,
  input  logic [15:0] timeout_acquire,
  input  logic [15:0] timeout_delimiter,
  input  logic [15:0] timeout_wake,
  input  logic        offset_done,
  input  logic        offset_failed,
  input  logic [3:0]  cdr_step,
  input  logic        cdr_tracking,
  input  logic        cdr_failed,
  input  logic        cdr_fail_no_band,
  input  logic        cdr_fail_gain,
  input  logic        cdr_fail_no_signal,
  input  logic        cdr_fail_landing,
  input  logic        delimiter_match,
  input  logic        signal_lost,
  input  logic        signal_back,
  input  logic        lock_lost,
  output logic [3:0]  state,
  output logic        offset_start,
  output logic        cdr_start,
  output logic        cdr_wake,
  output logic        cdr_hold,
  output logic        cdr_coast,
  output logic        cdr_abort,
  output logic        half_rate,
  output logic        ctle_en,
  output logic        samp_en,
  output logic        cal_short,
  output logic        locked,
  output logic        fail,
  output logic [15:0] fail_cause
);

  localparam logic [3:0] RESET = 4'd0;
  localparam logic [3:0] POWER_UP = 4'd1;
  localparam logic [3:0] OFFSET = 4'd2;
  localparam logic [3:0] BAND = 4'd3;
  localparam logic [3:0] FINE = 4'd4;
  localparam logic [3:0] GAIN = 4'd5;
  localparam logic [3:0] ACQUIRE = 4'd6;
  localparam logic [3:0] DELIMITER = 4'd7;
  localparam logic [3:0] DATA = 4'd8;
  localparam logic [3:0] IDLE = 4'd9;
  localparam logic [3:0] WAKE = 4'd10;
  localparam logic [3:0] LOST = 4'd11;
  localparam logic [3:0] FAILED = 4'd15;

  localparam logic [3:0] STEP_BAND_SEARCH = 4'd1;
  localparam logic [3:0] STEP_FINE_SEARCH = 4'd2;
  localparam logic [3:0] STEP_GAIN = 4'd3;
  localparam logic [3:0] STEP_MATCH = 4'd4;
  localparam logic [3:0] STEP_ACQUIRE = 4'd5;
  localparam logic [3:0] STEP_TRACK = 4'd6;
  localparam logic [3:0] STEP_FAIL = 4'd15;

  localparam int CAUSE_TIMEOUT = 0;
  localparam int CAUSE_TRIM = 1;
  localparam int CAUSE_NO_BAND = 2;
  localparam int CAUSE_GAIN = 3;
  localparam int CAUSE_NO_SIGNAL = 4;
  localparam int CAUSE_LANDING = 7;
  localparam int CAUSE_SIGNAL_LOST = 5;
  localparam int CAUSE_LOCK_LOST = 6;

  logic [15:0] words;
  logic [15:0] limit;
  logic        timed;
  logic        timed_out;
  logic [3:0]  reached;
  logic        running;
  logic        cdr_stopped;
  logic        cdr_failure;
  logic        from_lost;
  logic        from_lost_next;
  logic        relock;

  logic [3:0]  state_next;
  logic [15:0] cause_next;
  logic        offset_start_next;
  logic        start_next;
  logic        wake_next;
  logic        abort_next;
  logic        half_rate_next;
  logic        restart_next;

  // time-out of the present step
  always_comb begin
    timed = 1'b1;
    case (state)
      OFFSET:    limit = timeout_offset;
      BAND:      limit = timeout_band;
      FINE:      limit = timeout_fine;
      GAIN:      limit = timeout_gain;
      ACQUIRE:   limit = timeout_acquire;
      DELIMITER: limit = timeout_delimiter;
      WAKE:      limit = timeout_wake;
      default: begin
        limit = '0;
        timed = 1'b0;
      end
    endcase
  end
  assign timed_out = timed && words >= limit;

  // training step that the cdr has reached
  always_comb begin
    case (cdr_step)
      STEP_BAND_SEARCH: reached = BAND;
      STEP_FINE_SEARCH: reached = FINE;
      STEP_GAIN,
      STEP_MATCH:       reached = GAIN;
      STEP_ACQUIRE:     reached = ACQUIRE;
      default:          reached = RESET;
    endcase
  end

  assign running = cdr_tracking && cdr_step == STEP_TRACK;

  // the start and wake pulses are still on their way to the cdr, so its step is not read yet
  assign cdr_stopped = !cdr_start && !cdr_wake && (cdr_failed || cdr_step == STEP_FAIL);

  always_comb begin
    state_next = state;
    cause_next = fail_cause;
    offset_start_next = 1'b0;
    start_next = 1'b0;
    wake_next = 1'b0;
    abort_next = 1'b0;
    half_rate_next = half_rate;
    restart_next = 1'b0;
    cdr_failure = 1'b0;
    from_lost_next = from_lost;
    relock = 1'b0;

    case (state)
      RESET:
        state_next = POWER_UP;

      POWER_UP:
        if (words == 16'(POWER_UP_WORDS - 1)) begin
          state_next = OFFSET;
          offset_start_next = 1'b1;
          half_rate_next = half_rate_request;
        end

      OFFSET:
        if (offset_done && !offset_start) begin
          if (offset_failed) begin
            state_next = FAILED;
            cause_next[CAUSE_TRIM] = 1'b1;
            cause_next[11:8] = state;
          end else begin
            state_next = BAND;
            start_next = 1'b1;
          end
        end

      BAND, FINE, GAIN, ACQUIRE:
        if (cdr_stopped) begin
          state_next = FAILED;
          cdr_failure = 1'b1;
        end else if (!cdr_start && running) begin
          state_next = DELIMITER;
        end else if (!cdr_start && reached > state) begin
          state_next = reached;
        end

      // the monitors watch DELIMITER and DATA only
      DELIMITER, DATA:
        if (idle_request) begin
          state_next = IDLE;
        end else if (lock_lost) begin
          state_next = BAND;
          relock = 1'b1;
        end else if (signal_lost) begin
          state_next = LOST;
          cause_next[CAUSE_SIGNAL_LOST] = 1'b1;
          cause_next[11:8] = state;
        end else if (state == DELIMITER && delimiter_match) begin
          state_next = DATA;
        end

      // the ring coasts at its average with the samplers on, and returning edges start the re-trim
      LOST:
        if (idle_request) begin
          state_next = IDLE;
        end else if (signal_back) begin
          state_next = WAKE;
          wake_next = 1'b1;
          from_lost_next = 1'b1;
        end

      IDLE:
        if (!idle_request) begin
          state_next = WAKE;
          wake_next = 1'b1;
          from_lost_next = 1'b0;
        end

      WAKE:
        if (idle_request) begin
          state_next = IDLE;
        end else if (cdr_stopped) begin
          state_next = FAILED;
          cdr_failure = 1'b1;
        end else if (!cdr_wake && running) begin
          state_next = DELIMITER;
        end

      default: ;
    endcase

    if (cdr_failure) begin
      cause_next[CAUSE_NO_BAND] = cdr_fail_no_band;
      cause_next[CAUSE_GAIN] = cdr_fail_gain;
      cause_next[CAUSE_NO_SIGNAL] = cdr_fail_no_signal;
      cause_next[CAUSE_LANDING] = cdr_fail_landing;
      cause_next[11:8] = state;
    end

    // a step that finishes on its last word is not failed;
    // a re-trim that times out after a loss of signal is a loss of lock
    if (timed_out && state_next == state) begin
      if (state == WAKE && from_lost) begin
        relock = 1'b1;
      end else begin
        state_next = FAILED;
        abort_next = 1'b1;
        cause_next[CAUSE_TIMEOUT] = 1'b1;
        cause_next[11:8] = state;
      end
    end

    // training again from the band search, with the trims kept
    if (relock) begin
      state_next = BAND;
      start_next = 1'b1;
      from_lost_next = 1'b0;
      cause_next[CAUSE_LOCK_LOST] = 1'b1;
      cause_next[11:8] = state;
    end

    if (retrain && state != RESET && state != POWER_UP) begin
      state_next = OFFSET;
      restart_next = 1'b1;
      cause_next = '0;
      offset_start_next = 1'b1;
      start_next = 1'b0;
      wake_next = 1'b0;
      abort_next = 1'b1;
      half_rate_next = half_rate_request;
      from_lost_next = 1'b0;
    end
  end

  always_ff @(posedge wclk or negedge reset_n) begin
    if (!reset_n) begin
      state <= RESET;
      words <= '0;
      fail_cause <= '0;
      offset_start <= 1'b0;
      cdr_start <= 1'b0;
      cdr_wake <= 1'b0;
      cdr_abort <= 1'b0;
      cdr_hold <= 1'b0;
      cdr_coast <= 1'b0;
      from_lost <= 1'b0;
      half_rate <= 1'b0;
      ctle_en <= 1'b0;
      samp_en <= 1'b0;
      cal_short <= 1'b0;
      locked <= 1'b0;
      fail <= 1'b0;
    end else begin
      state <= state_next;
      words <= state_next != state || restart_next ? '0 : words == 16'hFFFF ? words : words + 16'd1;
      fail_cause <= cause_next;
      offset_start <= offset_start_next;
      cdr_start <= start_next;
      cdr_wake <= wake_next;
      cdr_abort <= abort_next;
      cdr_hold <= state_next == IDLE;
      cdr_coast <= state_next == LOST;
      from_lost <= from_lost_next;
      half_rate <= half_rate_next;
      ctle_en <= state_next != RESET && state_next != IDLE;
      samp_en <= state_next != RESET && state_next != IDLE;
      cal_short <= state_next == POWER_UP || state_next == OFFSET;
      locked <= state_next == DELIMITER || state_next == DATA;
      fail <= state_next == FAILED;
    end
  end

endmodule
