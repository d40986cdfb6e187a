`timescale 1ps / 1fs

module rx_model;

  `include "model_params.svh"

  localparam int SOURCE_IDLE = 0;
  localparam int SOURCE_PREAMBLE = 1;
  localparam int SOURCE_DELIMITER = 2;
  localparam int SOURCE_PRBS = 3;

  localparam int EDGE_SLOTS = 4096;
  localparam int MAX_SPANS = 256;
  localparam int MAX_STATE_CHANGES = 256;
  localparam int MARGIN_DELAY_WORDS = 8;
  localparam int FINE_SPREAD = 8;
  localparam int BAND_MOVE_WORDS = 8;
  localparam int POLL_SLACK_WORDS = 4;
  localparam int STEP_POINTS = PULSE_POINTS + 2 * UI_POINTS;
  localparam real CODE_SETTLE_PS = 1.0;

  // register map
  localparam logic [5:0] REG_CTRL = 6'h00;
  localparam logic [5:0] REG_TIMEOUT_OFFSET = 6'h03;
  localparam logic [5:0] REG_TIMEOUT_BAND = 6'h04;
  localparam logic [5:0] REG_TIMEOUT_FINE = 6'h05;
  localparam logic [5:0] REG_TIMEOUT_GAIN = 6'h06;
  localparam logic [5:0] REG_TIMEOUT_ACQUIRE = 6'h07;
  localparam logic [5:0] REG_TIMEOUT_DELIMITER = 6'h08;
  localparam logic [5:0] REG_TIMEOUT_WAKE = 6'h09;
  localparam logic [5:0] REG_STATUS = 6'h10;
  localparam logic [5:0] REG_FAIL_CAUSE = 6'h11;
  localparam logic [5:0] REG_BAND = 6'h12;
  localparam logic [5:0] REG_FINE = 6'h13;
  localparam logic [5:0] REG_AVERAGE = 6'h14;
  localparam logic [5:0] REG_GAIN = 6'h15;
  localparam logic [5:0] REG_EDGE_SLOT = 6'h16;
  localparam logic [5:0] REG_DELIMITER = 6'h1B;
  localparam logic [5:0] REG_PRBS_STATUS = 6'h1C;
  localparam logic [5:0] REG_PRBS_ERRORS = 6'h1D;

  // sequencer states
  localparam int STATE_RESET = 0;
  localparam int STATE_POWER_UP = 1;
  localparam int STATE_OFFSET = 2;
  localparam int STATE_BAND = 3;
  localparam int STATE_FINE = 4;
  localparam int STATE_GAIN = 5;
  localparam int STATE_ACQUIRE = 6;
  localparam int STATE_DELIMITER = 7;
  localparam int STATE_DATA = 8;
  localparam int STATE_WAKE = 10;
  localparam int POWER_UP_WORDS = 16;

  // scenario
  int words;
  int lock_limit;
  int reset_words;
  int preamble_words;
  int wake_preamble_words;
  int idle_word;
  int wake_word;
  int delimiter_bits;
  int unsigned delimiter;
  int half_rate;
  int prbs31;
  longint unsigned seed;
  real bit_ps;
  real ppm;
  real data_jitter_ps;
  real ring_jitter_ps;
  real sampler_noise_mv;
  real drift_c;
  real source_phase_ps;
  int offset_sampler;
  real offset_add_mv;
  int dead_far_end;
  real ring_scale;
  real drift_per_c;
  real drift_cold_per_c;
  real drift_hot_per_c;
  real temp_start_c;
  real temp_end_c;
  int ramp_word;
  int ramp_words;
  int return_word;
  int reset_pulse_word;
  int reset_pulse_words;
  real wake_ring_error;
  int quiet_word;
  int quiet_words;
  int idle_again_word;
  int idle_again_words;
  int late_write_word;
  int late_write_address;
  int late_write_value;
  int jump_word;
  real jump_ring_error;
  int poll_cause;
  string result_path;
  string data_path;
  string trace_path;
  string registers_path;

  // lane and logic
  logic wclk = 1'b0;
  logic rst_n = 1'b0;
  logic idle = 1'b0;
  logic [63:0] samples = '0;
  logic [2:0] band;
  logic [6:0] fine;
  logic [95:0] trim;
  logic [159:0] trim_select_n;
  logic ctle_en;
  logic samp_en;
  logic cal_short;
  logic [15:0] data;
  logic data_valid;
  logic [5:0] reg_addr = REG_STATUS;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic locked;
  logic fail;

  rx_logic logic_core (
    .wclk(wclk), .rst_n(rst_n), .samples(samples), .idle(idle),
    .band(band), .fine(fine), .trim(trim), .trim_select_n(trim_select_n),
    .ctle_en(ctle_en), .samp_en(samp_en), .cal_short(cal_short),
    .data(data), .data_valid(data_valid),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(reg_rdata),
    .locked(locked), .fail(fail)
  );

  // random streams
  localparam int DATA_STREAM = 0;
  localparam int RING_STREAM = 1;
  localparam int NOISE_STREAM = 2;
  longint unsigned random_state [3];

  function automatic longint unsigned next_random(int stream);
    longint unsigned z;
    random_state[stream] = random_state[stream] + 64'h9e3779b97f4a7c15;
    z = random_state[stream];
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(int stream);
    return (real'(next_random(stream) >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss(int stream);
    real radius;
    radius = $sqrt(-2.0 * $ln(uniform(stream)));
    return radius * $cos(6.283185307179586 * uniform(stream));
  endfunction

  // replay of a transistor lane run: its bits, ring codes, trims and ring phase, open loop
  localparam int SOURCE_REPLAY = 4;
  localparam int REPLAY_BITS = 8192;
  localparam int REPLAY_CODES = 1024;
  logic replaying = 1'b0;
  string replay_path;
  string replay_out_path;
  real replay_anchor_ps;
  int replay_cycles_before;
  logic replay_bit [REPLAY_BITS];
  int replay_bits;
  real replay_code_ps [REPLAY_CODES];
  int replay_code_band [REPLAY_CODES];
  int replay_code_fine [REPLAY_CODES];
  int replay_codes;
  int replay_next_code;
  logic [95:0] replay_trim;
  int replay_file;
  real replay_wave_ps;

  task automatic read_replay_file();
    int file;
    string tag;
    int unsigned first;
    int unsigned second;
    real at_ps;
    int samplers_set;
    if (!$value$plusargs("replay_out=%s", replay_out_path)) replay_out_path = "replay_out.txt";
    if (!$value$plusargs("replay_anchor_ps=%f", replay_anchor_ps)) replay_anchor_ps = 0.0;
    if (!$value$plusargs("replay_cycles_before=%d", replay_cycles_before)) replay_cycles_before = 0;
    replay_bits = 0;
    replay_codes = 0;
    replay_trim = '0;
    samplers_set = 0;
    file = $fopen(replay_path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", replay_path);
    while ($fscanf(file, "%s", tag) == 1) begin
      if (tag == "bit") begin
        if ($fscanf(file, "%d", first) != 1 || first > 1) $fatal(1, "model: garbled replay bit");
        if (replay_bits == REPLAY_BITS) $fatal(1, "model: too many replay bits");
        replay_bit[replay_bits] = first[0];
        replay_bits++;
      end else if (tag == "code") begin
        if ($fscanf(file, "%f %d %d", at_ps, first, second) != 3 || first > 7 || second > 127)
          $fatal(1, "model: garbled replay code");
        if (replay_codes == REPLAY_CODES) $fatal(1, "model: too many replay codes");
        if (replay_codes > 0 && at_ps <= replay_code_ps[replay_codes - 1])
          $fatal(1, "model: replay codes out of time order");
        replay_code_ps[replay_codes] = at_ps;
        replay_code_band[replay_codes] = int'(first);
        replay_code_fine[replay_codes] = int'(second);
        replay_codes++;
      end else if (tag == "trim") begin
        if ($fscanf(file, "%d %d", first, second) != 2 || first > 15 || second > 63)
          $fatal(1, "model: garbled replay trim");
        replay_trim[6 * first +: 6] = 6'(second);
        samplers_set = samplers_set | (1 << first);
      end else $fatal(1, "model: unknown replay line %s", tag);
    end
    $fclose(file);
    if (replay_bits == 0 || replay_codes == 0 || samplers_set != 16'hffff)
      $fatal(1, "model: the replay needs bits, codes and all 16 trims");
    if (replay_code_ps[0] > 0.0) $fatal(1, "model: the first replay code must hold from time 0");
  endtask

  // registers the model writes, with their reset values
  logic [15:0] register_value [64];
  logic [5:0] write_address [64];
  logic [15:0] write_data [64];
  int writes;

  task automatic read_registers_file();
    int file;
    int found;
    int unsigned address;
    int unsigned value;
    for (int i = 0; i < 64; i++) register_value[i] = '0;
    register_value[1] = 16'd5;
    register_value[2] = 16'd2;
    register_value[3] = 16'd512;
    register_value[4] = 16'd256;
    register_value[5] = 16'd1536;
    register_value[6] = 16'd10240;
    register_value[7] = 16'd64;
    register_value[8] = 16'd16384;
    register_value[9] = 16'd64;
    writes = 0;
    if (registers_path == "") return;
    file = $fopen(registers_path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", registers_path);
    while (!$feof(file)) begin
      found = $fscanf(file, "%h %h\n", address, value);
      if (found != 2) break;
      if (address > 6'h0f || writes == 16) $fatal(1, "model: register %0h is not writable here", address);
      write_address[writes] = 6'(address);
      write_data[writes] = 16'(value);
      register_value[address] = 16'(value);
      writes++;
    end
    $fclose(file);
  endtask

  function automatic int state_limit(int state);
    case (state)
      STATE_RESET: return 4;
      STATE_POWER_UP: return POWER_UP_WORDS + 8;
      STATE_OFFSET: return int'(register_value[REG_TIMEOUT_OFFSET]);
      STATE_BAND: return int'(register_value[REG_TIMEOUT_BAND]);
      STATE_FINE: return int'(register_value[REG_TIMEOUT_FINE]);
      STATE_GAIN: return int'(register_value[REG_TIMEOUT_GAIN]);
      STATE_ACQUIRE: return int'(register_value[REG_TIMEOUT_ACQUIRE]);
      STATE_DELIMITER: return int'(register_value[REG_TIMEOUT_DELIMITER]);
      STATE_WAKE: return int'(register_value[REG_TIMEOUT_WAKE]);
      default: return -1;
    endcase
  endfunction

  // channel and ctle as a step response
  real step_mv [STEP_POINTS];
  real step_final_mv;

  task automatic build_step();
    real total;
    for (int i = 0; i < STEP_POINTS; i++) begin
      total = 0.0;
      for (int j = i; j >= 0; j -= UI_POINTS)
        if (j < PULSE_POINTS) total += PULSE_MV[j];
      step_mv[i] = total;
    end
    total = 0.0;
    for (int i = STEP_POINTS - UI_POINTS; i < STEP_POINTS; i++) total += step_mv[i];
    step_final_mv = total / UI_POINTS;
  endtask

  function automatic real step_at(real age_ps);
    real position;
    int index;
    if (age_ps <= 0.0) return 0.0;
    position = age_ps / PULSE_DT_PS;
    index = int'($floor(position));
    if (index >= STEP_POINTS - 1) return step_final_mv;
    return step_mv[index] + (position - index) * (step_mv[index + 1] - step_mv[index]);
  endfunction

  // swing of the ctle output as a fraction of its settled swing, after ctle_en rises
  function automatic real envelope_at(real age_ps);
    real position;
    int index;
    if (age_ps <= 0.0) return 0.0;
    position = age_ps / ENVELOPE_DT_PS;
    index = int'($floor(position));
    if (index >= ENVELOPE_POINTS - 1) return ENVELOPE[ENVELOPE_POINTS - 1];
    return ENVELOPE[index] + (position - index) * (ENVELOPE[index + 1] - ENVELOPE[index]);
  endfunction

  // far-end source
  real tx_ui_ps;
  int bits_per_word;
  longint bit_index;
  logic last_bit;
  logic [30:0] prbs_state;
  longint prbs_sent;
  int source_mode;
  int mode_bits_left;
  int delimiter_sent;
  logic source_idle;
  logic far_quiet = 1'b0;
  logic wake_pending;

  // spans of what was sent: kind, first bit, end bit, and the value it starts from
  int span_kind [MAX_SPANS];
  longint span_first [MAX_SPANS];
  longint span_end [MAX_SPANS];
  longint span_start_value [MAX_SPANS];
  int spans;
  real delimiter_done_ps;
  longint delimiter_done_bit;

  real edge_time [EDGE_SLOTS];
  real edge_sign [EDGE_SLOTS];
  int edge_head;
  int edge_tail;
  real settled_mv;

  longint edge_count;
  real jitter_square_sum;
  real first_edge_ps;
  real last_edge_ps;
  longint first_edge_bit;
  longint last_edge_bit;

  task automatic open_span(int kind, longint start_value);
    if (spans > 0) span_end[spans - 1] = bit_index;
    if (spans == MAX_SPANS) $fatal(1, "model: too many source spans");
    span_kind[spans] = kind;
    span_first[spans] = bit_index;
    span_end[spans] = -1;
    span_start_value[spans] = start_value;
    spans++;
    source_mode = kind;
  endtask

  function automatic logic prbs_bit();
    logic value;
    if (prbs31 != 0) begin
      value = prbs_state[30] ^ prbs_state[27];
      prbs_state = {prbs_state[29:0], value};
    end else begin
      value = prbs_state[6] ^ prbs_state[5];
      prbs_state = {prbs_state[30:7], prbs_state[5:0], value};
    end
    prbs_sent++;
    return value;
  endfunction

  // the source follows the scenario only, never the receiver
  task automatic advance_source(real boundary_ps);
    if (replaying) begin
      if (source_mode != SOURCE_REPLAY) open_span(SOURCE_REPLAY, 0);
      return;
    end
    if (source_idle || far_quiet || dead_far_end != 0) begin
      if (source_mode != SOURCE_IDLE) open_span(SOURCE_IDLE, 0);
      return;
    end
    if (source_mode == SOURCE_IDLE) begin
      open_span(SOURCE_PREAMBLE, last_bit ? 0 : 1);
      mode_bits_left = (spans == 1 ? preamble_words : wake_preamble_words) * bits_per_word;
    end
    if (source_mode == SOURCE_PREAMBLE && mode_bits_left == 0) begin
      open_span(SOURCE_DELIMITER, longint'(delimiter));
      delimiter_sent = 0;
    end
    if (source_mode == SOURCE_DELIMITER && delimiter_sent == delimiter_bits) begin
      delimiter_done_ps = boundary_ps;
      delimiter_done_bit = bit_index;
      open_span(SOURCE_PRBS, prbs_sent);
    end
  endtask

  function automatic logic source_bit();
    logic value;
    case (source_mode)
      SOURCE_PREAMBLE: begin
        value = ~last_bit;
        mode_bits_left--;
      end
      SOURCE_DELIMITER: begin
        value = delimiter[delimiter_bits - 1 - delimiter_sent];
        delimiter_sent++;
      end
      SOURCE_PRBS: value = prbs_bit();
      SOURCE_REPLAY: value = bit_index < replay_bits ? replay_bit[bit_index] : last_bit;
      default: value = 1'b0;
    endcase
    return value;
  endfunction

  task automatic launch_until(real until_ps);
    real boundary;
    logic value;
    while (bit_index * tx_ui_ps + source_phase_ps - 8.0 * data_jitter_ps <= until_ps) begin
      boundary = bit_index * tx_ui_ps + source_phase_ps;
      advance_source(boundary);
      boundary += data_jitter_ps * gauss(DATA_STREAM);
      value = source_bit();
      if (value != last_bit) begin
        if ((edge_tail + 1) % EDGE_SLOTS == edge_head) $fatal(1, "model: edge buffer overflow");
        edge_time[edge_tail] = boundary;
        edge_sign[edge_tail] = value ? 1.0 : -1.0;
        edge_tail = (edge_tail + 1) % EDGE_SLOTS;
        if (edge_count == 0) begin
          first_edge_ps = boundary;
          first_edge_bit = bit_index;
        end
        last_edge_ps = boundary;
        last_edge_bit = bit_index;
        jitter_square_sum += (boundary - bit_index * tx_ui_ps - source_phase_ps) ** 2;
        edge_count++;
      end
      last_bit = value;
      bit_index++;
    end
  endtask

  // edges older than the step record fold into one settled level
  function automatic void fold_edges(real at_ps);
    while (edge_head != edge_tail &&
           edge_time[edge_head] < at_ps - (STEP_POINTS + UI_POINTS) * PULSE_DT_PS) begin
      settled_mv += edge_sign[edge_head] * step_final_mv;
      edge_head = (edge_head + 1) % EDGE_SLOTS;
    end
  endfunction

  function automatic real lane_mv(real at_ps);
    real value;
    int slot;
    fold_edges(at_ps);
    value = V_ZERO_MV + settled_mv;
    for (slot = edge_head; slot != edge_tail; slot = (slot + 1) % EDGE_SLOTS)
      value += edge_sign[slot] * step_at(at_ps - edge_time[slot]);
    return value;
  endfunction

  // samplers
  logic [15:0] decision = '0;

  function automatic logic [5:0] trim_field(int sampler);
    return replaying ? replay_trim[6 * sampler +: 6] : trim[6 * sampler +: 6];
  endfunction

  function automatic int trim_code(int sampler);
    logic [5:0] field;
    field = trim_field(sampler);
    return field[5] ? -int'(field[4:0]) : int'(field[4:0]);
  endfunction

  function automatic real trim_offset_mv(int sampler);
    return SAMPLER_OFFSET_MV[sampler][trim_code(sampler) + 31]
           + (sampler == offset_sampler ? offset_add_mv : 0.0);
  endfunction

  // ring
  longint cycle;
  real cycle_start_ps;
  real period_ps;
  real period_jitter_ps;
  real nominal_period_ps;
  real phase_ps [16];
  real drift_now_c;
  real temp_now_c;
  real temp_low_c;
  real temp_high_c;
  real ring_error_now;
  real jump_now = 0.0;
  int word_band;
  int word_fine;
  longint period_count;
  real period_square_sum;
  logic [15:0] cycle_samples [8];
  logic ctle_on;
  real ctle_rise_ps;

  // the period is piecewise linear in temperature, with its own slope on each side of the
  // corner's temperature
  function automatic real ring_period_ps(int band_code, int fine_code);
    real offset_c = drift_now_c + temp_now_c - PARAMS_TEMP_C;
    return RING_PERIOD_PS[band_code][fine_code] * ring_scale
           * (1.0 + (offset_c < 0.0 ? drift_cold_per_c : drift_hot_per_c) * offset_c) * (1.0 + ring_error_now)
           * (1.0 + jump_now);
  endfunction

  // a new code from the stage after phase after_phase on
  task automatic switch_code(int after_phase, int band_code, int fine_code);
    word_band = band_code;
    word_fine = fine_code;
    period_ps = ring_period_ps(word_band, word_fine) + period_jitter_ps;
    for (int k = after_phase + 1; k < 16; k++)
      phase_ps[k] = phase_ps[after_phase] - PHASE_ERROR_PS[after_phase] + (k - after_phase) * period_ps / 16.0
                    + PHASE_ERROR_PS[k];
    period_ps = phase_ps[15] - PHASE_ERROR_PS[15] + PHASE_ERROR_PS[0] + period_ps / 16.0
                - cycle_start_ps;
  endtask

  // replay codes switch at the lane's own times, at the first phase after each
  task automatic replay_code_switches();
    int after_phase;
    while (replay_next_code < replay_codes && replay_code_ps[replay_next_code] < phase_ps[15]) begin
      after_phase = 0;
      for (int k = 1; k < 16; k++)
        if (phase_ps[k] <= replay_code_ps[replay_next_code]) after_phase = k;
      switch_code(after_phase, replay_code_band[replay_next_code], replay_code_fine[replay_next_code]);
      replay_next_code++;
    end
  endtask

  function automatic real sampler_input_mv(real at_ps);
    if (replaying) return lane_mv(at_ps) * envelope_at(at_ps - ctle_rise_ps);
    return ctle_on ? lane_mv(at_ps) * envelope_at(at_ps - ctle_rise_ps)
                     * (cal_short === 1'b1 ? CAL_LEAK_RATIO : 1.0) : 0.0;
  endfunction

  // smallest ctle output per sample slot once data flows
  real margin_mv [4] = '{1.0e9, 1.0e9, 1.0e9, 1.0e9};
  real margin_at_ps [4] = '{0.0, 0.0, 0.0, 0.0};
  logic margin_open = 1'b0;

  // bookkeeping
  int word_count = 0;
  int lock_word = -1;
  int valid_word = -1;
  int assertion_failures = 0;
  logic reset_done = 1'b0;
  logic stop_request = 1'b0;
  logic reading_registers = 1'b0;
  logic [95:0] held_trim;
  logic cal_short_before = 1'b1;
  logic data_valid_before = 1'b0;
  logic [2:0] band_before;
  int band_move_word = -1000;
  int result_file;
  int data_file;
  int trace_file;
  real wclk_rise_ps;
  real idle_release_ps = -1.0;
  real quiet_release_ps = -1.0;
  int state_changes = 0;
  int change_word [MAX_STATE_CHANGES];
  int change_state [MAX_STATE_CHANGES];
  int cause_word [16];
  int polled_cause = 0;
  int idle_again_band = -1;
  int idle_again_average_x16 = -1;
  logic [5:0] polled_address = REG_STATUS;
  int state_now = -1;
  int state_entry_word = 0;
  logic state_late = 1'b0;
  int state_words [16];
  int average_x16 = -1;
  int band_moves = 0;
  int band_moves_up = 0;
  int band_moves_down = 0;
  int idle_band = -1;
  int idle_average_x16 = -1;
  int resets = 0;
  int write_start_word = 4;

  task automatic model_assert(logic condition, string message);
    if (!condition) begin
      assertion_failures++;
      $display("model assertion failed at word %0d: %s", word_count, message);
    end
  endtask

  task automatic read_arguments();
    if (!$value$plusargs("words=%d", words)) words = 2000;
    if (!$value$plusargs("lock_limit=%d", lock_limit)) lock_limit = 16384;
    if (!$value$plusargs("reset_words=%d", reset_words)) reset_words = 4;
    if (!$value$plusargs("preamble_words=%d", preamble_words)) preamble_words = 12800;
    if (!$value$plusargs("wake_preamble_words=%d", wake_preamble_words)) wake_preamble_words = 32;
    if (!$value$plusargs("idle_word=%d", idle_word)) idle_word = -1;
    if (!$value$plusargs("wake_word=%d", wake_word)) wake_word = -1;
    if (!$value$plusargs("delimiter_bits=%d", delimiter_bits)) delimiter_bits = 16;
    if (!$value$plusargs("delimiter=%h", delimiter)) delimiter = 32'hf0b4;
    if (!$value$plusargs("half_rate=%d", half_rate)) half_rate = 0;
    if (!$value$plusargs("prbs31=%d", prbs31)) prbs31 = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("bit_ps=%f", bit_ps)) bit_ps = half_rate != 0 ? 2.0 * UI_PS : UI_PS;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("data_jitter_ps=%f", data_jitter_ps)) data_jitter_ps = 0.0;
    if (!$value$plusargs("ring_jitter_ps=%f", ring_jitter_ps)) ring_jitter_ps = 0.0;
    if (!$value$plusargs("sampler_noise_mv=%f", sampler_noise_mv)) sampler_noise_mv = 0.0;
    if (!$value$plusargs("drift_c=%f", drift_c)) drift_c = 0.0;
    if (!$value$plusargs("source_phase_ps=%f", source_phase_ps)) source_phase_ps = 0.0;
    if (!$value$plusargs("offset_sampler=%d", offset_sampler)) offset_sampler = -1;
    if (!$value$plusargs("offset_add_mv=%f", offset_add_mv)) offset_add_mv = 0.0;
    if (!$value$plusargs("dead_far_end=%d", dead_far_end)) dead_far_end = 0;
    if (!$value$plusargs("ring_scale=%f", ring_scale)) ring_scale = 1.0;
    if ($value$plusargs("drift_per_c=%f", drift_per_c)) begin
      drift_cold_per_c = drift_per_c;
      drift_hot_per_c = drift_per_c;
    end else begin
      drift_cold_per_c = RING_DRIFT_COLD_PER_C;
      drift_hot_per_c = RING_DRIFT_HOT_PER_C;
    end
    if (!$value$plusargs("temp_start_c=%f", temp_start_c)) temp_start_c = PARAMS_TEMP_C;
    if (!$value$plusargs("temp_end_c=%f", temp_end_c)) temp_end_c = temp_start_c;
    if (!$value$plusargs("ramp_word=%d", ramp_word)) ramp_word = -1;
    if (!$value$plusargs("ramp_words=%d", ramp_words)) ramp_words = 1;
    if (!$value$plusargs("return_word=%d", return_word)) return_word = -1;
    if (!$value$plusargs("reset_pulse_word=%d", reset_pulse_word)) reset_pulse_word = -1;
    if (!$value$plusargs("reset_pulse_words=%d", reset_pulse_words)) reset_pulse_words = 4;
    if (!$value$plusargs("wake_ring_error=%f", wake_ring_error)) wake_ring_error = 0.0;
    if (!$value$plusargs("quiet_word=%d", quiet_word)) quiet_word = -1;
    if (!$value$plusargs("quiet_words=%d", quiet_words)) quiet_words = 0;
    if (!$value$plusargs("idle_again_word=%d", idle_again_word)) idle_again_word = -1;
    if (!$value$plusargs("idle_again_words=%d", idle_again_words)) idle_again_words = 0;
    if (!$value$plusargs("late_write_word=%d", late_write_word)) late_write_word = -1;
    if (!$value$plusargs("late_write_address=%d", late_write_address)) late_write_address = 0;
    if (!$value$plusargs("late_write_value=%d", late_write_value)) late_write_value = 0;
    if (!$value$plusargs("jump_word=%d", jump_word)) jump_word = -1;
    if (!$value$plusargs("jump_ring_error=%f", jump_ring_error)) jump_ring_error = 0.0;
    if (!$value$plusargs("poll_cause=%d", poll_cause)) poll_cause = 0;
    if (!$value$plusargs("result=%s", result_path)) result_path = "result.txt";
    if (!$value$plusargs("data=%s", data_path)) data_path = "data.txt";
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";
    if (!$value$plusargs("registers=%s", registers_path)) registers_path = "";
    if (delimiter_bits < 1 || delimiter_bits > 32) $fatal(1, "model: delimiter_bits out of range");
    if (preamble_words < 1 || wake_preamble_words < 1) $fatal(1, "model: preambles must be positive");
    if (idle_word >= 0 && wake_word <= idle_word) $fatal(1, "model: wake_word must follow idle_word");
    if (ring_scale <= 0.0 || ramp_words < 1 || reset_pulse_words < 1) $fatal(1, "model: bad ring or reset setting");
    if (return_word >= 0 && (ramp_word < 0 || return_word < ramp_word + ramp_words))
      $fatal(1, "model: the way back starts before the ramp out ends");
    if (quiet_word >= 0 && quiet_words < 1) $fatal(1, "model: quiet_words must be positive");
    if (idle_again_word >= 0 && (idle_again_words < 1 || idle_word < 0 || idle_again_word < wake_word))
      $fatal(1, "model: the second idle must follow the first wake and last a word or more");
    if (late_write_word >= 0 && (late_write_address < 0 || late_write_address > 15 || late_write_value < 0
                                 || late_write_value > 65535))
      $fatal(1, "model: the late write is not a writable register value");
  endtask

  // lane
  initial begin
    read_arguments();
    read_registers_file();
    for (int stream = 0; stream < 3; stream++) random_state[stream] = seed * 3 + longint'(stream) + 1;
    for (int state = 0; state < 16; state++) state_words[state] = 0;
    for (int cause_bit = 0; cause_bit < 16; cause_bit++) cause_word[cause_bit] = -1;
    build_step();

    tx_ui_ps = bit_ps / (1.0 + ppm * 1.0e-6);
    bits_per_word = half_rate != 0 ? 8 : 16;
    bit_index = 0;
    last_bit = 1'b0;
    prbs_state = 31'h7fffffff;
    prbs_sent = 0;
    spans = 0;
    source_mode = SOURCE_IDLE;
    source_idle = 1'b0;
    mode_bits_left = 0;
    delimiter_sent = 0;
    delimiter_done_ps = -1.0;
    delimiter_done_bit = -1;
    edge_head = 0;
    edge_tail = 0;
    settled_mv = 0.0;
    edge_count = 0;
    jitter_square_sum = 0.0;
    period_count = 0;
    period_square_sum = 0.0;
    drift_now_c = 0.0;
    temp_now_c = temp_start_c;
    temp_low_c = temp_start_c;
    temp_high_c = temp_start_c;
    ring_error_now = 0.0;
    cycle_start_ps = 0.0;
    word_band = 0;
    word_fine = 64;
    ctle_on = 1'b0;
    ctle_rise_ps = 0.0;

    data_file = $fopen(data_path, "w");
    if (data_file == 0) $fatal(1, "model: cannot open %s", data_path);

    // the lane's ctle is enabled from time 0, and its ring runs from the anchor on
    replaying = $value$plusargs("replay=%s", replay_path) != 0;
    if (replaying) begin
      read_replay_file();
      replay_file = $fopen(replay_out_path, "w");
      if (replay_file == 0) $fatal(1, "model: cannot open %s", replay_out_path);
      replay_wave_ps = 0.0;
      ctle_on = 1'b1;
      ctle_rise_ps = 0.0;
      replay_next_code = 0;
      while (replay_next_code < replay_codes && replay_code_ps[replay_next_code] <= replay_anchor_ps)
        replay_next_code++;
      word_band = replay_code_band[replay_next_code - 1];
      word_fine = replay_code_fine[replay_next_code - 1];
      cycle_start_ps = replay_anchor_ps - replay_cycles_before * ring_period_ps(word_band, word_fine);
      if (cycle_start_ps < 0.0 || replay_cycles_before < 0) $fatal(1, "model: the replay ring starts before time 0");
      replay_next_code = 0;
      while (replay_next_code < replay_codes && replay_code_ps[replay_next_code] <= cycle_start_ps) begin
        word_band = replay_code_band[replay_next_code];
        word_fine = replay_code_fine[replay_next_code];
        replay_next_code++;
      end
    end
    if (trace_path != "") begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model: cannot open %s", trace_path);
    end

    for (cycle = 0; !stop_request; cycle++) begin
      while (replaying && replay_next_code < replay_codes && replay_code_ps[replay_next_code] <= cycle_start_ps) begin
        word_band = replay_code_band[replay_next_code];
        word_fine = replay_code_fine[replay_next_code];
        replay_next_code++;
      end
      nominal_period_ps = ring_period_ps(word_band, word_fine);
      period_jitter_ps = ring_jitter_ps * gauss(RING_STREAM);
      period_ps = nominal_period_ps + period_jitter_ps;
      period_square_sum += period_jitter_ps ** 2;
      period_count++;
      for (int k = 0; k < 16; k++)
        phase_ps[k] = cycle_start_ps + k * period_ps / 16.0 + PHASE_ERROR_PS[k] - PHASE_ERROR_PS[0];
      if (replaying) replay_code_switches();

      // word clock rises on phase 4, half a cycle after the last bank load
      #(phase_ps[4] - $realtime);
      if (cycle % 4 == 1) begin
        wclk = 1'b1;
        wclk_rise_ps = $realtime;
      end
      if (cycle % 4 == 3) wclk = 1'b0;

      // the fine lines switch within a stage delay of the wclk edge, so stages from
      // phase 5 on run at the new code
      if (cycle % 4 == 1 && reset_done && !replaying) begin
        #(CODE_SETTLE_PS);
        model_assert((^{band, fine}) !== 1'bx, "unknown ring code");
        switch_code(4, int'(band), int'(fine));
      end

      // the ctle output grows as measured after its enable
      if (!replaying) begin
        if (ctle_en === 1'b1 && !ctle_on) ctle_rise_ps = phase_ps[0];
        ctle_on = ctle_en === 1'b1;
      end

      // sample the cycle
      launch_until(phase_ps[15]);
      fold_edges(phase_ps[0]);
      for (int k = 0; k < 16; k++) begin
        real input_mv;
        real noise_mv;
        while (replaying && replay_wave_ps < phase_ps[k]) begin
          $fwrite(replay_file, "wave %.3f %.4f\n", replay_wave_ps, sampler_input_mv(replay_wave_ps));
          replay_wave_ps += PULSE_DT_PS;
        end
        input_mv = sampler_input_mv(phase_ps[k]);
        if (margin_open && (input_mv < 0.0 ? -input_mv : input_mv) < margin_mv[k % 4]) begin
          margin_mv[k % 4] = input_mv < 0.0 ? -input_mv : input_mv;
          margin_at_ps[k % 4] = phase_ps[k];
        end
        noise_mv = sampler_noise_mv * gauss(NOISE_STREAM);
        if (samp_en === 1'b1 || !reset_done || replaying)
          decision[k] = (input_mv - trim_offset_mv(k) + noise_mv) > 0.0;
        if (replaying)
          $fwrite(replay_file, "sample %0d %.4f %.4f %0d\n", 16 * cycle + k, phase_ps[k], input_mv, decision[k]);
      end
      cycle_samples[int'(cycle % 8)] = decision;

      // the deser collects the previous four cycles on phase 12
      #(phase_ps[12] - $realtime);
      if (cycle % 4 == 0 && cycle >= 4) begin
        for (int k = 0; k < 4; k++)
          samples[16 * k +: 16] = cycle_samples[int'((cycle - 4 + longint'(k)) % 8)];
        if (replaying) $fwrite(replay_file, "word %0d %016h\n", cycle / 4 - 1, samples);
      end
      if (cycle == 4 * reset_words) begin
        rst_n = 1'b1;
        reset_done = 1'b1;
      end

      cycle_start_ps += period_ps;
      #(cycle_start_ps - $realtime);
    end
  end

  // idle request, far-end idle, drift over the idle interval and the temperature ramp
  always @(negedge wclk) begin
    if (idle_word >= 0 && word_count >= idle_word) begin
      if (word_count >= wake_word) begin
        drift_now_c = drift_c;
        ring_error_now = wake_ring_error;
      end else begin
        drift_now_c = drift_c * (word_count - idle_word) / real'(wake_word - idle_word);
        ring_error_now = wake_ring_error * (word_count - idle_word) / real'(wake_word - idle_word);
      end
    end
    if (ramp_word >= 0 && word_count >= ramp_word)
      temp_now_c = word_count >= ramp_word + ramp_words ? temp_end_c
                   : temp_start_c + (temp_end_c - temp_start_c) * (word_count - ramp_word) / real'(ramp_words);

    // the way back, at the same rate
    if (return_word >= 0 && word_count >= return_word)
      temp_now_c = word_count >= return_word + ramp_words ? temp_start_c
                   : temp_end_c + (temp_start_c - temp_end_c) * (word_count - return_word) / real'(ramp_words);
    temp_low_c = temp_now_c + drift_now_c < temp_low_c ? temp_now_c + drift_now_c : temp_low_c;
    temp_high_c = temp_now_c + drift_now_c > temp_high_c ? temp_now_c + drift_now_c : temp_high_c;
    source_idle = idle_word >= 0 && word_count >= idle_word && word_count < wake_word
                  || idle_again_word >= 0 && word_count >= idle_again_word
                     && word_count < idle_again_word + idle_again_words;
    if (idle && !source_idle) idle_release_ps = $realtime;
    idle <= source_idle;
  end

  // a far end that stops sending without an idle request, and a step of the ring period
  always @(negedge wclk) begin
    if (far_quiet && word_count >= quiet_word + quiet_words) quiet_release_ps = $realtime;
    far_quiet = quiet_word >= 0 && word_count >= quiet_word && word_count < quiet_word + quiet_words;
    if (jump_word >= 0 && word_count >= jump_word) jump_now = jump_ring_error;
  end

  // register writes during the power-up wait, then STATUS and AVERAGE polled in turn,
  // with FAIL_CAUSE in every other AVERAGE slot when poll_cause is set
  always @(negedge wclk) begin
    if (reset_done && !reading_registers) begin
      if (polled_address == REG_STATUS) check_state(int'(reg_rdata[3:0]));
      if (polled_address == REG_AVERAGE) average_x16 = int'(reg_rdata[10:0]);
      if (polled_address == REG_FAIL_CAUSE) check_cause(reg_rdata);
      reg_we = 1'b0;
      if (word_count >= write_start_word && word_count - write_start_word < writes) begin
        reg_addr = write_address[word_count - write_start_word];
        reg_wdata = write_data[word_count - write_start_word];
        reg_we = 1'b1;
        polled_address = 6'h3f;
      end else if (late_write_word >= 0 && word_count == late_write_word) begin
        reg_addr = 6'(late_write_address);
        reg_wdata = 16'(late_write_value);
        reg_we = 1'b1;
        polled_address = 6'h3f;
      end else if (polled_address != REG_STATUS) begin
        polled_address = REG_STATUS;
        reg_addr = polled_address;
      end else begin
        polled_address = poll_cause != 0 && polled_cause % 2 == 1 ? REG_FAIL_CAUSE : REG_AVERAGE;
        polled_cause++;
        reg_addr = polled_address;
      end
    end
  end

  task automatic check_cause(logic [15:0] cause);
    for (int cause_bit = 0; cause_bit < 16; cause_bit++)
      if (cause[cause_bit] && cause_word[cause_bit] < 0) cause_word[cause_bit] = word_count;
  endtask

  // reset pulse in the middle of a run; the writes are repeated after its release
  always @(negedge wclk) begin
    if (reset_done && reset_pulse_word >= 0) begin
      if (word_count == reset_pulse_word) begin
        rst_n = 1'b0;
        resets++;
      end
      if (word_count == reset_pulse_word + reset_pulse_words) begin
        rst_n = 1'b1;
        write_start_word = word_count + 4;
      end
    end
  end

  // band and average code a little after the idle request
  always @(negedge wclk) begin
    if (idle_word >= 0 && word_count == idle_word + 8) begin
      idle_band = int'(band);
      idle_average_x16 = average_x16;
    end
    if (idle_again_word >= 0 && word_count == idle_again_word + 8) begin
      idle_again_band = int'(band);
      idle_again_average_x16 = average_x16;
    end
  end

  task automatic check_state(int state);
    int limit;
    if (state != state_now) begin
      if (state_changes < MAX_STATE_CHANGES) begin
        change_word[state_changes] = word_count;
        change_state[state_changes] = state;
      end
      state_changes++;
      state_now = state;
      state_entry_word = word_count;
      state_late = 1'b0;
    end
    state_words[state] = word_count - state_entry_word;
    limit = state_limit(state);
    if (limit >= 0 && !state_late && word_count - state_entry_word > limit + POLL_SLACK_WORDS) begin
      state_late = 1'b1;
      model_assert(1'b0, $sformatf("state %0d outlasts its time-out of %0d words", state, limit));
    end
  endtask

  // checks and capture
  always @(negedge wclk) begin
    if (reset_done && !stop_request) begin
      word_count++;
      model_assert((^{band, fine, trim, ctle_en, samp_en, cal_short,
                      data, data_valid, reg_rdata, locked, fail}) !== 1'bx,
                   "unknown output after reset");
      if (!cal_short && !cal_short_before && rst_n)
        model_assert(trim == held_trim, "trim changed with cal_short low");
      if (band != band_before) begin
        band_move_word = word_count;
        if (state_now == STATE_DATA || state_now == STATE_DELIMITER || state_now == STATE_WAKE) begin
          band_moves++;
          if (band > band_before) band_moves_up++;
          else band_moves_down++;
        end
      end
      if (locked && state_now == STATE_DATA && average_x16 >= 0 && !reading_registers &&
          word_count > band_move_word + BAND_MOVE_WORDS)
        model_assert(int'(fine) * 16 <= average_x16 + 16 * (FINE_SPREAD + 1) &&
                     int'(fine) * 16 >= average_x16 - 16 * (FINE_SPREAD + 1),
                     $sformatf("fine %0d strays from the average %0.2f", fine, average_x16 / 16.0));
      if (average_x16 >= 0)
        model_assert(average_x16 <= 127 * 16, $sformatf("average code %0d x16 out of range", average_x16));
      if (data_valid && !data_valid_before)
        model_assert(delimiter_done_ps >= 0.0 && delimiter_done_ps < wclk_rise_ps,
                     "data_valid rose before the delimiter was sent in full");
      if (locked && lock_word < 0) lock_word = word_count;
      if (data_valid && valid_word < 0) valid_word = word_count;
      margin_open = locked && data_valid && half_rate == 0 && idle_word < 0 &&
                    word_count > valid_word + MARGIN_DELAY_WORDS;
      held_trim = trim;
      band_before = band;
      cal_short_before = cal_short;
      data_valid_before = data_valid;
      if (data_valid)
        $fwrite(data_file, "%0d %.3f %04h\n", word_count, wclk_rise_ps, data);
      if (trace_path != "")
        $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d %0d %016h\n",
                word_count, band, fine, cal_short, locked, fail, state_now, samples);
    end
  end

  // read-out
  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    @(negedge wclk);
    reg_we = 1'b0;
    reg_addr = address;
    @(negedge wclk);
    @(negedge wclk);
    value = reg_rdata;
  endtask

  initial begin : read_out
    logic [15:0] status_value;
    logic [15:0] band_value;
    logic [15:0] fine_value;
    logic [15:0] average_value;
    logic [15:0] gain_value;
    logic [15:0] edge_slot_value;
    logic [15:0] fail_cause;
    logic [15:0] delimiter_value;
    logic [15:0] prbs_status;
    logic [15:0] prbs_errors;
    string stop_reason;

    wait (reset_done);
    forever begin
      @(negedge wclk);
      #1;
      if (word_count >= words) begin
        stop_reason = "words";
        break;
      end
      if (fail === 1'b1) begin
        stop_reason = "fail";
        break;
      end
      if (lock_word < 0 && word_count >= lock_limit) begin
        model_assert(1'b0, $sformatf("no lock within %0d words", lock_limit));
        stop_reason = "lock_limit";
        break;
      end
    end

    reading_registers = 1'b1;
    read_register(REG_STATUS, status_value);
    read_register(REG_BAND, band_value);
    read_register(REG_FINE, fine_value);
    read_register(REG_AVERAGE, average_value);
    read_register(REG_GAIN, gain_value);
    read_register(REG_EDGE_SLOT, edge_slot_value);
    read_register(REG_FAIL_CAUSE, fail_cause);
    read_register(REG_DELIMITER, delimiter_value);
    read_register(REG_PRBS_STATUS, prbs_status);
    read_register(REG_PRBS_ERRORS, prbs_errors);

    // let the capture of this edge finish before the files close
    stop_request = 1'b1;
    #1;
    if (spans > 0) span_end[spans - 1] = bit_index;
    result_file = $fopen(result_path, "w");
    if (result_file == 0) $fatal(1, "model: cannot open %s", result_path);
    $fwrite(result_file, "stop %s\n", stop_reason);
    $fwrite(result_file, "words %0d\n", word_count);
    $fwrite(result_file, "half_rate %0d\n", half_rate);
    $fwrite(result_file, "prbs31 %0d\n", prbs31);
    $fwrite(result_file, "band %0d\n", band);
    $fwrite(result_file, "fine %0d\n", fine);
    $fwrite(result_file, "status_register %0d\n", status_value);
    $fwrite(result_file, "band_register %0d\n", band_value);
    $fwrite(result_file, "fine_register %0d\n", fine_value);
    $fwrite(result_file, "avg_code_x16 %0d\n", average_value);
    $fwrite(result_file, "gain_register %0d\n", gain_value);
    $fwrite(result_file, "e %0d\n", edge_slot_value);
    $fwrite(result_file, "fail_cause %0d\n", fail_cause);
    $fwrite(result_file, "delimiter_register %0d\n", delimiter_value);
    $fwrite(result_file, "prbs_status %0d\n", prbs_status);
    $fwrite(result_file, "prbs_errors_register %0d\n", prbs_errors);
    $fwrite(result_file, "locked %0d\n", locked);
    $fwrite(result_file, "fail %0d\n", fail);
    $fwrite(result_file, "lock_word %0d\n", lock_word);
    $fwrite(result_file, "valid_word %0d\n", valid_word);
    for (int state = 0; state < 16; state++)
      $fwrite(result_file, "state_words %0d %0d\n", state, state_words[state]);
    for (int k = 0; k < 16; k++) begin
      $fwrite(result_file, "trim %0d %0d %0d %.4f\n", k, trim_field(k), trim_code(k), trim_offset_mv(k));
    end
    for (int j = 0; j < 4; j++)
      $fwrite(result_file, "margin_mv %0d %.4f %.4f\n", j, margin_mv[j], margin_at_ps[j]);
    $fwrite(result_file, "edges %0d\n", edge_count);
    $fwrite(result_file, "data_jitter_ps %.4f\n",
            edge_count > 0 ? $sqrt(jitter_square_sum / edge_count) : 0.0);
    $fwrite(result_file, "ring_jitter_ps %.4f\n",
            period_count > 0 ? $sqrt(period_square_sum / period_count) : 0.0);
    if (last_edge_bit > first_edge_bit)
      $fwrite(result_file, "ppm_measured %.4f\n",
              (bit_ps * (last_edge_bit - first_edge_bit) / (last_edge_ps - first_edge_ps) - 1.0) * 1.0e6);
    $fwrite(result_file, "pulse_ripple_mv %.4f\n", PULSE_RIPPLE_MV);
    $fwrite(result_file, "tx_ui_ps %.9f\n", tx_ui_ps);
    $fwrite(result_file, "bit_ps %.9f\n", bit_ps);
    $fwrite(result_file, "source_phase_ps %.6f\n", source_phase_ps);
    $fwrite(result_file, "idle_release_ps %.3f\n", idle_release_ps);
    $fwrite(result_file, "quiet_release_ps %.3f\n", quiet_release_ps);
    $fwrite(result_file, "idle_again_band %0d\n", idle_again_band);
    $fwrite(result_file, "idle_again_average_x16 %0d\n", idle_again_average_x16);
    $fwrite(result_file, "state_changes %0d\n", state_changes);
    for (int change = 0; change < state_changes && change < MAX_STATE_CHANGES; change++)
      $fwrite(result_file, "state_change %0d %0d\n", change_word[change], change_state[change]);
    if (poll_cause != 0)
      for (int cause_bit = 0; cause_bit < 16; cause_bit++)
        $fwrite(result_file, "cause_word %0d %0d\n", cause_bit, cause_word[cause_bit]);
    $fwrite(result_file, "delimiter_done_bit %0d\n", delimiter_done_bit);
    $fwrite(result_file, "drift_applied_c %.4f\n", drift_now_c);
    $fwrite(result_file, "temp_c %.4f\n", temp_now_c);
    $fwrite(result_file, "temp_low_c %.4f\n", temp_low_c);
    $fwrite(result_file, "temp_high_c %.4f\n", temp_high_c);
    $fwrite(result_file, "period_ratio %.9f\n", ring_period_ps(word_band, word_fine)
                                                 / RING_PERIOD_PS[word_band][word_fine]);
    $fwrite(result_file, "ring_error %.6f\n", ring_error_now);
    $fwrite(result_file, "ring_scale %.9f\n", ring_scale);
    $fwrite(result_file, "band_moves %0d\n", band_moves);
    $fwrite(result_file, "band_moves_up %0d\n", band_moves_up);
    $fwrite(result_file, "band_moves_down %0d\n", band_moves_down);
    $fwrite(result_file, "idle_band %0d\n", idle_band);
    $fwrite(result_file, "idle_average_x16 %0d\n", idle_average_x16);
    $fwrite(result_file, "resets %0d\n", resets);
`ifdef LOGIC_HAS_CDR
    $fwrite(result_file, "lock_band %0d\n", logic_core.cdr.lock_band);
    for (int j = 0; j < 8; j++)
      $fwrite(result_file, "match %0d %0d %0d\n", j, logic_core.cdr.matched[j], logic_core.cdr.matched_valid[j]);
`endif
    for (int span = 0; span < spans; span++)
      $fwrite(result_file, "span %0d %0d %0d %0d\n", span_kind[span], span_first[span],
              span_end[span], span_start_value[span]);
    $fwrite(result_file, "assertion_failures %0d\n", assertion_failures);
    $fwrite(result_file, "end\n");
    $fclose(result_file);
    $fclose(data_file);
    if (trace_path != "") $fclose(trace_file);
    if (replaying) begin
      $fwrite(replay_file, "end\n");
      $fclose(replay_file);
    end
    $finish;
  end

endmodule
