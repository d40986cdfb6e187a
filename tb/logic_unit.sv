`timescale 1ns / 1ps

module logic_unit;

  logic        wclk = 1'b0;
  logic        rst_n = 1'b0;
  logic [63:0] samples = '0;
  logic [2:0]  band;
  logic [6:0]  fine;
  logic [95:0] trim;
  logic        ctle_en;
  logic        samp_en;
  logic        cal_short;
  logic [15:0] data;
  logic        data_valid;
  logic [5:0]  reg_addr = '0;
  logic [15:0] reg_rdata;
  logic        locked;
  logic        fail;

  logic        modulator_reset_n = 1'b0;
  logic [10:0] modulator_code = '0;
  logic [6:0]  modulator_fine;

  rx_logic dut (
    .wclk       (wclk),
    .rst_n      (rst_n),
    .samples    (samples),
    .idle       (1'b0),
    .band       (band),
    .fine       (fine),
    .trim       (trim),
    .ctle_en    (ctle_en),
    .samp_en    (samp_en),
    .cal_short  (cal_short),
    .data       (data),
    .data_valid (data_valid),
    .reg_addr   (reg_addr),
    .reg_wdata  (16'h0000),
    .reg_we     (1'b0),
    .reg_rdata  (reg_rdata),
    .locked     (locked),
    .fail       (fail)
  );

  sigma_delta modulator (
    .wclk    (wclk),
    .reset_n (modulator_reset_n),
    .code    (modulator_code),
    .fine    (modulator_fine)
  );

  always #1 wclk = ~wclk;

  // behavioural lane: ring table, far end, samplers
  real    p0_ps = 618.0;
  real    band_ratio = 1.10;
  real    fine_step = 0.0012;
  real    ui_ps = 125.0;
  real    ppm = 0.0;
  real    jitter_ps = 0.0;
  real    lsb_mv = 3.0;
  real    noise_mv = 1.0;
  real    sigma_mv = 15.0;
  real    swing_mv = 150.0;
  real    offset_mv [16];
  int     polarity = 1;
  int     seed = 1;
  int     bad_sampler = -1;
  real    bad_offset_mv = 0.0;
  int     words = 3000;
  int     prbs_after = 64;
  string  mode = "lane";

  real    ring_ps = 0.0;
  real    data_start_ps = 0.0;
  longint prbs_start = 64'h7fffffffffffffff;
  bit     prbs [127];
  int     lock_word = -1;

  function automatic real period_ps(input logic [2:0] code_band, input logic [6:0] code_fine);
    return p0_ps / (band_ratio ** code_band) * (1.0 + fine_step * code_fine);
  endfunction

  function automatic int signed_trim(input logic [5:0] code);
    return code[5] ? -int'(code[4:0]) : int'(code[4:0]);
  endfunction

  function automatic bit line_bit(input longint n);
    if (n < prbs_start)
      return n[0];
    return prbs[(n - prbs_start) % 127];
  endfunction

  function automatic logic [63:0] next_word();
    logic [63:0] value;
    real         period;
    real         instant;
    real         input_mv;
    longint      n;
    int          k;
    period = period_ps(band, fine);
    for (int i = 0; i < 64; i++) begin
      k = i % 16;
      instant = ring_ps + i * period / 16.0;
      if (jitter_ps > 0.0)
        instant = instant + jitter_ps * $dist_normal(seed, 0, 1000) / 1000.0;
      if (!samp_en) begin
        value[i] = 1'b0;
      end else begin
        if (cal_short) begin
          input_mv = 0.0;
        end else begin
          n = longint'($floor((instant - data_start_ps) / ui_ps));
          input_mv = line_bit(n) ? swing_mv : -swing_mv;
        end
        input_mv = input_mv + noise_mv * $dist_normal(seed, 0, 1000) / 1000.0;
        value[i] = input_mv - offset_mv[k] + polarity * lsb_mv * signed_trim(trim[6*k +: 6]) > 0.0;
      end
    end
    ring_ps = ring_ps + 4.0 * period;
    return value;
  endfunction

  task automatic read_registers();
    for (int address = 0; address < 32; address++) begin
      @(negedge wclk);
      reg_addr = 6'(address);
      @(negedge wclk);
      $display("REG %0d %0d", address, reg_rdata);
    end
  endtask

  task automatic run_lane();
    for (int k = 0; k < 16; k++) begin
      offset_mv[k] = sigma_mv * $dist_normal(seed, 0, 1000) / 1000.0;
      $display("OFFSET %0d %f", k, offset_mv[k]);
    end
    if (bad_sampler >= 0)
      offset_mv[bad_sampler] = bad_offset_mv;

    repeat (3) @(negedge wclk);
    rst_n = 1'b1;

    for (int w = 0; w < words; w++) begin
      @(negedge wclk);
      samples = next_word();
      if (locked && lock_word < 0) begin
        lock_word = w;
        prbs_start = longint'($floor((ring_ps - data_start_ps) / ui_ps)) + prbs_after;
      end
      if (data_valid)
        $display("DATA %0d %04h %0d", w, data, fine);
      if (fail)
        break;
    end

    $display("RESULT locked=%0d fail=%0d lock_word=%0d band=%0d fine=%0d period_ps=%f",
             locked, fail, lock_word, band, fine, period_ps(band, fine));
    read_registers();
  endtask

  task automatic run_modulator();
    int code_x16;
    if (!$value$plusargs("code=%d", code_x16))
      $fatal(1, "+code missing");
    modulator_code = 11'(code_x16);
    repeat (2) @(negedge wclk);
    modulator_reset_n = 1'b1;
    for (int w = 0; w < words; w++) begin
      @(posedge wclk);
      #0.1 $display("FINE %0d", modulator_fine);
    end
  endtask

  initial begin
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("p0_ps=%f", p0_ps));
    void'($value$plusargs("band_ratio=%f", band_ratio));
    void'($value$plusargs("fine_step=%f", fine_step));
    void'($value$plusargs("ppm=%f", ppm));
    void'($value$plusargs("jitter_ps=%f", jitter_ps));
    void'($value$plusargs("lsb_mv=%f", lsb_mv));
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("sigma_mv=%f", sigma_mv));
    void'($value$plusargs("polarity=%d", polarity));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("bad_sampler=%d", bad_sampler));
    void'($value$plusargs("bad_offset_mv=%f", bad_offset_mv));
    void'($value$plusargs("words=%d", words));
    ui_ps = 125.0 / (1.0 + ppm * 1.0e-6);
    data_start_ps = 37.0;

    // prbs7, x^7 + x^6 + 1
    for (int n = 0; n < 7; n++)
      prbs[n] = 1'b1;
    for (int n = 7; n < 127; n++)
      prbs[n] = prbs[n-7] ^ prbs[n-6];

    if (mode == "lane")
      run_lane();
    else if (mode == "modulator")
      run_modulator();
    else
      $fatal(1, "unknown mode %s", mode);
    $display("BENCH_DONE");
    $finish;
  end

endmodule
