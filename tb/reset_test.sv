`timescale 1ns / 1ps

module reset_test;

  localparam int OUTPUT_BITS = 3 + 7 + 96 + 160 + 3 + 16 + 1 + 16 + 2;

  // a 1010 preamble, four samples a bit
  localparam logic [63:0] PREAMBLE = 64'h0F0F_0F0F_0F0F_0F0F;

  logic        wclk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n = 1'b1;
  logic [63:0] samples = PREAMBLE;
  logic        idle = 1'b0;
  logic [5:0]  reg_addr = '0;
  logic [2:0]  band;
  logic [6:0]  fine;
  logic [95:0] trim;
  logic [159:0] trim_select_n;
  logic        ctle_en;
  logic        samp_en;
  logic        cal_short;
  logic [15:0] data;
  logic        data_valid;
  logic [15:0] reg_rdata;
  logic        locked;
  logic        fail;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] ever_unknown = '0;
  logic        checking = 1'b0;
  int          checks = 0;
  string       clock = "running";

  rx_logic dut (
    .wclk       (wclk),
    .rst_n      (rst_n),
    .samples    (samples),
    .idle       (idle),
    .band       (band),
    .fine       (fine),
    .trim       (trim),
    .trim_select_n (trim_select_n),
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

  assign outputs = {band, fine, trim, trim_select_n, ctle_en, samp_en, cal_short, data, data_valid, reg_rdata, locked, fail};

  always begin
    #1;
    if (clock_on)
      wclk = ~wclk;
  end

  task automatic check_outputs();
    for (int b = 0; b < OUTPUT_BITS; b++)
      if ($isunknown(outputs[b]))
        ever_unknown[b] = 1'b1;
    checks++;
  endtask

  // every change of any output bit from the first falling edge of rst_n on, and a fixed grid
  // for a value that stays unknown without changing
  always @(outputs or checking)
    if (checking)
      check_outputs();

  always begin
    #0.25;
    if (checking)
      check_outputs();
  end

  always @(negedge wclk)
    reg_addr <= reg_addr + 6'd1;

  function automatic string bit_name(input int b);
    int index;
    index = OUTPUT_BITS - 1 - b;
    if (index < 3) return $sformatf("band[%0d]", 2 - index);
    index -= 3;
    if (index < 7) return $sformatf("fine[%0d]", 6 - index);
    index -= 7;
    if (index < 96) return $sformatf("trim[%0d]", 95 - index);
    index -= 96;
    if (index < 160) return $sformatf("trim_select_n[%0d]", 159 - index);
    index -= 160;
    if (index == 0) return "ctle_en";
    if (index == 1) return "samp_en";
    if (index == 2) return "cal_short";
    index -= 3;
    if (index < 16) return $sformatf("data[%0d]", 15 - index);
    index -= 16;
    if (index == 0) return "data_valid";
    index -= 1;
    if (index < 16) return $sformatf("reg_rdata[%0d]", 15 - index);
    index -= 16;
    return index == 0 ? "locked" : "fail";
  endfunction

  // fall, hold and release, with the clock stopped from before the fall until after release when asked
  task automatic reset_pulse(input real fall_ns, input real hold_ns, input bit stop_clock);
    #(fall_ns - $realtime);
    if (stop_clock) begin
      @(negedge wclk);
      clock_on = 1'b0;
      #3;
    end
    rst_n = 1'b0;
    $display("FALL %0t", $realtime);
    // one picosecond for the zero-delay reset to settle
    #0.001 checking = 1'b1;
    #(hold_ns - 0.001);
    rst_n = 1'b1;
    $display("RELEASE %0t", $realtime);
    if (stop_clock) begin
      #10;
      clock_on = 1'b1;
    end
  endtask

  initial begin
    void'($value$plusargs("clock=%s", clock));
    if (clock != "running" && clock != "stopped")
      $fatal(1, "unknown +clock=%s", clock);

    // first reset from an unknown state, a second in the middle of training
    reset_pulse(20.0, 40.0, clock == "stopped");
    reset_pulse(1200.0, 30.0, clock == "stopped");
    #1200;

    $display("CLOCK %s", clock);
    $display("CHECKS %0d", checks);
    for (int b = 0; b < OUTPUT_BITS; b++)
      if (ever_unknown[b])
        $display("UNKNOWN %s", bit_name(b));
    $display("CHECKED_BITS %0d", OUTPUT_BITS);
    $display("UNKNOWN_BITS %0d", $countones(ever_unknown));
    $display("RESET_TEST_DONE");
    $finish;
  end

endmodule
