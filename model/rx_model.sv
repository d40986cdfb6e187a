`timescale 1ps / 1fs

module rx_model;

  `include "model_params.svh"

  localparam int SOURCE_IDLE = 0;
  localparam int SOURCE_PREAMBLE = 1;
  localparam int SOURCE_DELIMITER = 2;
  localparam int SOURCE_PRBS = 3;

  localparam int EDGE_SLOTS = 4096;
  localparam int PRBS_SPANS = 64;
  localparam int MARGIN_DELAY_WORDS = 8;
  localparam int FINE_SPREAD = 8;
  localparam int STEP_POINTS = PULSE_POINTS + 2 * UI_POINTS;

  // register addresses of rx_logic
  localparam logic [5:0] REG_FAIL_CAUSE = 6'h01;
  localparam logic [5:0] REG_BAND = 6'h02;
  localparam logic [5:0] REG_FINE = 6'h03;
  localparam logic [5:0] REG_AVERAGE = 6'h04;
  localparam logic [5:0] REG_GAIN = 6'h05;
  localparam logic [5:0] REG_EDGE_SLOT = 6'h06;

  // scenario
  int words;
  int lock_limit;
  int reset_words;
  int prbs_word;
  int idle_word;
  int wake_word;
  int wake_preamble_bits;
  int delimiter_bits;
  int unsigned delimiter;
  longint unsigned seed;
  real bit_ps;
  real ppm;
  real data_jitter_ps;
  real ring_jitter_ps;
  real sampler_noise_mv;
  real drift_c;
  real source_phase_ps;
  string result_path;
  string data_path;
  string trace_path;

  // lane and logic
  logic wclk = 1'b0;
  logic rst_n = 1'b0;
  logic idle = 1'b0;
  logic [63:0] samples = '0;
  logic [2:0] band;
  logic [6:0] fine;
  logic [95:0] trim;
  logic ctle_en;
  logic samp_en;
  logic cal_short;
  logic [15:0] data;
  logic data_valid;
  logic [5:0] reg_addr = REG_AVERAGE;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic locked;
  logic fail;

  rx_logic logic_core (
    .wclk(wclk), .rst_n(rst_n), .samples(samples), .idle(idle),
    .band(band), .fine(fine), .trim(trim),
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

  // far-end source
  real tx_ui_ps;
  longint bit_index;
  logic last_bit;
  logic [6:0] prbs_state;
  longint prbs_first_bit;
  longint prbs_span_start [PRBS_SPANS];
  longint prbs_span_end [PRBS_SPANS];
  int prbs_spans;
  int source_mode;
  int delimiter_sent;
  int preamble_left;
  logic wake_pending;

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

  function automatic logic source_bit();
    logic value;
    case (source_mode)
      SOURCE_PREAMBLE: value = ~last_bit;
      SOURCE_DELIMITER: begin
        value = delimiter[delimiter_bits - 1 - delimiter_sent];
        delimiter_sent++;
      end
      SOURCE_PRBS: begin
        value = prbs_state[6] ^ prbs_state[5];
        prbs_state = {prbs_state[5:0], value};
      end
      default: value = 1'b0;
    endcase
    return value;
  endfunction

  // modes follow the logic as each bit is launched
  task automatic update_source_mode(int word);
    if (!rst_n || cal_short || idle) begin
      if (source_mode == SOURCE_PRBS) prbs_span_end[prbs_spans - 1] = bit_index;
      source_mode = SOURCE_IDLE;
      if (idle) wake_pending = 1'b1;
      return;
    end
    if (wake_pending) begin
      wake_pending = 1'b0;
      preamble_left = wake_preamble_bits;
      delimiter_sent = 0;
      source_mode = SOURCE_PREAMBLE;
    end
    if (source_mode == SOURCE_IDLE) source_mode = SOURCE_PREAMBLE;
    if (source_mode == SOURCE_PREAMBLE) begin
      if (preamble_left > 0) preamble_left--;
      else if (locked || word >= prbs_word) source_mode = SOURCE_DELIMITER;
    end
    if (source_mode == SOURCE_DELIMITER && delimiter_sent >= delimiter_bits) begin
      source_mode = SOURCE_PRBS;
      if (prbs_first_bit < 0) prbs_first_bit = bit_index;
      if (prbs_spans == PRBS_SPANS) $fatal(1, "model: too many PRBS spans");
      prbs_span_start[prbs_spans] = bit_index;
      prbs_span_end[prbs_spans] = -1;
      prbs_spans++;
    end
  endtask

  task automatic launch_until(real until_ps, int word);
    real boundary;
    logic value;
    while (bit_index * tx_ui_ps + source_phase_ps - 8.0 * data_jitter_ps <= until_ps) begin
      boundary = bit_index * tx_ui_ps + source_phase_ps;
      boundary += data_jitter_ps * gauss(DATA_STREAM);
      update_source_mode(word);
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

  function automatic real lane_mv(real at_ps);
    real value;
    int slot;

    // edges older than the step record fold into one settled level
    while (edge_head != edge_tail &&
           edge_time[edge_head] < at_ps - (STEP_POINTS + UI_POINTS) * PULSE_DT_PS) begin
      settled_mv += edge_sign[edge_head] * step_final_mv;
      edge_head = (edge_head + 1) % EDGE_SLOTS;
    end
    value = V_ZERO_MV + settled_mv;
    for (slot = edge_head; slot != edge_tail; slot = (slot + 1) % EDGE_SLOTS)
      value += edge_sign[slot] * step_at(at_ps - edge_time[slot]);
    return value;
  endfunction

  // samplers
  logic [15:0] decision = '0;

  function automatic int trim_code(int sampler);
    logic [5:0] field;
    field = trim[6 * sampler +: 6];
    return field[5] ? -int'(field[4:0]) : int'(field[4:0]);
  endfunction

  function automatic real trim_offset_mv(int sampler);
    return SAMPLER_OFFSET_MV[sampler][trim_code(sampler) + 31];
  endfunction

  // ring
  longint cycle;
  real cycle_start_ps;
  real period_ps;
  real nominal_period_ps;
  real phase_ps [16];
  real drift_now_c;
  int word_band;
  int word_fine;
  longint period_count;
  real period_square_sum;
  logic [15:0] cycle_samples [8];

  function automatic real ring_period_ps(int band_code, int fine_code);
    return RING_PERIOD_PS[band_code][fine_code] * (1.0 + RING_DRIFT_PER_C * drift_now_c);
  endfunction

  // smallest ctle output per sample slot once data flows
  real margin_mv [4] = '{1.0e9, 1.0e9, 1.0e9, 1.0e9};
  real margin_at_ps [4] = '{0.0, 0.0, 0.0, 0.0};
  logic margin_open = 1'b0;

  // bookkeeping
  int word_count = 0;
  int lock_word = -1;
  int assertion_failures = 0;
  logic reset_done = 1'b0;
  logic stop_request = 1'b0;
  logic reading_registers = 1'b0;
  logic [95:0] held_trim;
  logic [2:0] locked_band;
  logic cal_short_before = 1'b1;
  logic locked_before = 1'b0;
  int result_file;
  int data_file;
  int trace_file;
  real wclk_rise_ps;

  task automatic model_assert(logic condition, string message);
    if (!condition) begin
      assertion_failures++;
      $display("model assertion failed at word %0d: %s", word_count, message);
    end
  endtask

  task automatic read_arguments();
    if (!$value$plusargs("words=%d", words)) words = 2000;
    if (!$value$plusargs("lock_limit=%d", lock_limit)) lock_limit = 4000;
    if (!$value$plusargs("reset_words=%d", reset_words)) reset_words = 4;
    if (!$value$plusargs("prbs_word=%d", prbs_word)) prbs_word = 1 << 30;
    if (!$value$plusargs("idle_word=%d", idle_word)) idle_word = -1;
    if (!$value$plusargs("wake_word=%d", wake_word)) wake_word = -1;
    if (!$value$plusargs("wake_preamble_bits=%d", wake_preamble_bits)) wake_preamble_bits = 384;
    if (!$value$plusargs("delimiter_bits=%d", delimiter_bits)) delimiter_bits = 0;
    if (!$value$plusargs("delimiter=%h", delimiter)) delimiter = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("bit_ps=%f", bit_ps)) bit_ps = UI_PS;
    if (!$value$plusargs("ppm=%f", ppm)) ppm = 0.0;
    if (!$value$plusargs("data_jitter_ps=%f", data_jitter_ps)) data_jitter_ps = 0.0;
    if (!$value$plusargs("ring_jitter_ps=%f", ring_jitter_ps)) ring_jitter_ps = 0.0;
    if (!$value$plusargs("sampler_noise_mv=%f", sampler_noise_mv)) sampler_noise_mv = 0.0;
    if (!$value$plusargs("drift_c=%f", drift_c)) drift_c = 0.0;
    if (!$value$plusargs("source_phase_ps=%f", source_phase_ps)) source_phase_ps = 0.0;
    if (!$value$plusargs("result=%s", result_path)) result_path = "result.txt";
    if (!$value$plusargs("data=%s", data_path)) data_path = "data.txt";
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";
    if (delimiter_bits < 0 || delimiter_bits > 32) $fatal(1, "model: delimiter_bits out of range");
  endtask

  // lane
  initial begin
    read_arguments();
    for (int stream = 0; stream < 3; stream++) random_state[stream] = seed * 3 + longint'(stream) + 1;
    build_step();

    tx_ui_ps = bit_ps / (1.0 + ppm * 1.0e-6);
    bit_index = 0;
    last_bit = 1'b0;
    prbs_state = 7'h7f;
    prbs_first_bit = -1;
    prbs_spans = 0;
    source_mode = SOURCE_IDLE;
    delimiter_sent = 0;
    preamble_left = 0;
    wake_pending = 1'b0;
    edge_head = 0;
    edge_tail = 0;
    settled_mv = 0.0;
    edge_count = 0;
    jitter_square_sum = 0.0;
    period_count = 0;
    period_square_sum = 0.0;
    drift_now_c = 0.0;
    cycle_start_ps = 0.0;
    word_band = 0;
    word_fine = 64;

    data_file = $fopen(data_path, "w");
    if (data_file == 0) $fatal(1, "model: cannot open %s", data_path);
    if (trace_path != "") begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "model: cannot open %s", trace_path);
    end

    for (cycle = 0; !stop_request; cycle++) begin
      // a new code reaches the ring in the first cycle after the wclk edge
      if (cycle % 4 == 2 && reset_done) begin
        word_band = int'(band);
        word_fine = int'(fine);
        model_assert((^{band, fine}) !== 1'bx, "unknown ring code");
      end

      nominal_period_ps = ring_period_ps(word_band, word_fine);
      period_ps = nominal_period_ps + ring_jitter_ps * gauss(RING_STREAM);
      period_square_sum += (period_ps - nominal_period_ps) ** 2;
      period_count++;
      for (int k = 0; k < 16; k++)
        phase_ps[k] = cycle_start_ps + k * period_ps / 16.0 + PHASE_ERROR_PS[k] - PHASE_ERROR_PS[0];

      // sample the cycle
      launch_until(phase_ps[15], word_count);
      for (int k = 0; k < 16; k++) begin
        real input_mv;
        real noise_mv;
        input_mv = (ctle_en === 1'b1 && cal_short !== 1'b1) ? lane_mv(phase_ps[k]) : 0.0;
        if (margin_open && (input_mv < 0.0 ? -input_mv : input_mv) < margin_mv[k % 4]) begin
          margin_mv[k % 4] = input_mv < 0.0 ? -input_mv : input_mv;
          margin_at_ps[k % 4] = phase_ps[k];
        end
        noise_mv = sampler_noise_mv * gauss(NOISE_STREAM);
        if (samp_en === 1'b1 || !reset_done)
          decision[k] = (input_mv - trim_offset_mv(k) + noise_mv) > 0.0;
      end
      cycle_samples[int'(cycle % 8)] = decision;

      // word clock rises on phase 4, half a cycle after the last bank load
      #(phase_ps[4] - $realtime);
      if (cycle % 4 == 1) begin
        wclk = 1'b1;
        wclk_rise_ps = $realtime;
      end
      if (cycle % 4 == 3) wclk = 1'b0;

      // the deser collects the previous four cycles on phase 12
      #(phase_ps[12] - $realtime);
      if (cycle % 4 == 0 && cycle >= 4) begin
        for (int k = 0; k < 4; k++)
          samples[16 * k +: 16] = cycle_samples[int'((cycle - 4 + longint'(k)) % 8)];
      end
      if (cycle == 4 * reset_words) begin
        rst_n = 1'b1;
        reset_done = 1'b1;
      end

      cycle_start_ps += period_ps;
      #(cycle_start_ps - $realtime);
    end
  end

  // temperature drift ramps over the idle interval
  always @(negedge wclk) begin
    if (idle_word >= 0 && wake_word > idle_word && word_count >= idle_word) begin
      if (word_count >= wake_word) drift_now_c = drift_c;
      else drift_now_c = drift_c * (word_count - idle_word) / real'(wake_word - idle_word);
    end
    idle <= (word_count >= idle_word && idle_word >= 0 && (word_count < wake_word || wake_word < 0));
  end

  // checks and capture
  always @(negedge wclk) begin
    if (reset_done && !stop_request) begin
      word_count++;
      model_assert((^{band, fine, trim, ctle_en, samp_en, cal_short,
                      data, data_valid, reg_rdata, locked, fail}) !== 1'bx,
                   "unknown output after reset");
      if (!cal_short && !cal_short_before)
        model_assert(trim == held_trim, "trim changed with cal_short low");
      if (locked && locked_before) begin
        model_assert(band == locked_band, "band changed while locked");
        if (!reading_registers)
          model_assert(int'(fine) * 16 <= int'(reg_rdata) + 16 * (FINE_SPREAD + 1) &&
                       int'(fine) * 16 >= int'(reg_rdata) - 16 * (FINE_SPREAD + 1),
                       $sformatf("fine %0d strays from the average %0.2f", fine, reg_rdata / 16.0));
      end
      if (locked && lock_word < 0) lock_word = word_count;
      margin_open = locked && word_count > lock_word + MARGIN_DELAY_WORDS && prbs_first_bit >= 0;
      held_trim = trim;
      locked_band = band;
      cal_short_before = cal_short;
      locked_before = locked;
      if (locked && data_valid)
        $fwrite(data_file, "%0d %.3f %04h\n", word_count, wclk_rise_ps, data);
      if (trace_path != "")
        $fwrite(trace_file, "%0d %0d %0d %0d %0d %0d %016h\n",
                word_count, band, fine, cal_short, locked, fail, samples);
    end
  end

  // read-out
  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    @(negedge wclk);
    reg_addr = address;
    @(negedge wclk);
    @(negedge wclk);
    value = reg_rdata;
  endtask

  initial begin : read_out
    logic [15:0] band_value;
    logic [15:0] fine_value;
    logic [15:0] average_value;
    logic [15:0] gain_value;
    logic [15:0] edge_slot_value;
    logic [15:0] fail_cause;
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
    read_register(REG_BAND, band_value);
    read_register(REG_FINE, fine_value);
    read_register(REG_AVERAGE, average_value);
    read_register(REG_GAIN, gain_value);
    read_register(REG_EDGE_SLOT, edge_slot_value);
    read_register(REG_FAIL_CAUSE, fail_cause);

    // let the capture of this edge finish before the files close
    stop_request = 1'b1;
    #1;
    result_file = $fopen(result_path, "w");
    if (result_file == 0) $fatal(1, "model: cannot open %s", result_path);
    $fwrite(result_file, "stop %s\n", stop_reason);
    $fwrite(result_file, "words %0d\n", word_count);
    $fwrite(result_file, "band %0d\n", band);
    $fwrite(result_file, "fine %0d\n", fine);
    $fwrite(result_file, "band_register %0d\n", band_value);
    $fwrite(result_file, "fine_register %0d\n", fine_value);
    $fwrite(result_file, "avg_code_x16 %0d\n", average_value);
    $fwrite(result_file, "gain_register %0d\n", gain_value);
    $fwrite(result_file, "e %0d\n", edge_slot_value);
    $fwrite(result_file, "fail_cause %0d\n", fail_cause);
    $fwrite(result_file, "locked %0d\n", locked);
    $fwrite(result_file, "fail %0d\n", fail);
    $fwrite(result_file, "lock_word %0d\n", lock_word);
    for (int k = 0; k < 16; k++) begin
      $fwrite(result_file, "trim %0d %0d %0d %.4f\n", k, trim[6 * k +: 6], trim_code(k), trim_offset_mv(k));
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
    $fwrite(result_file, "source_phase_ps %.6f\n", source_phase_ps);
    $fwrite(result_file, "prbs_first_bit %0d\n", prbs_first_bit);
    for (int span = 0; span < prbs_spans; span++)
      $fwrite(result_file, "prbs_span %0d %0d\n", prbs_span_start[span],
              prbs_span_end[span] < 0 ? bit_index : prbs_span_end[span]);
    $fwrite(result_file, "assertion_failures %0d\n", assertion_failures);
    $fwrite(result_file, "end\n");
    $fclose(result_file);
    $fclose(data_file);
    if (trace_path != "") $fclose(trace_file);
    $finish;
  end

endmodule
