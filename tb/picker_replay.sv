`timescale 1ns / 1ps

module picker_replay;

  logic        wclk = 1'b0;
  logic        reset_n = 1'b0;
  logic [63:0] word = '0;
  logic        acquire = 1'b0;
  logic [15:0] data;
  logic [1:0]  edge_slot;
  logic signed [9:0] edge_sum;
  logic [6:0]  edge_count;

  string       words_path;
  string       out_path;
  int          acquire_words;
  int          words_file;
  int          out_file;
  int          index;
  logic [63:0] value;

  picker #(.SAMPLES_PER_BIT(4)) dut (
    .wclk       (wclk),
    .reset_n    (reset_n),
    .word       (word),
    .acquire    (acquire),
    .data       (data),
    .edge_slot  (edge_slot),
    .edge_sum   (edge_sum),
    .edge_count (edge_count)
  );

  always #1 wclk = ~wclk;

  // one line per input word: index, valid, data, e, sum of 2K, transitions
  task automatic write_line(input int word_index);
    $fdisplay(out_file, "%0d %0d %04h %0d %0d %0d", word_index, word_index >= acquire_words,
              data, edge_slot, edge_sum, edge_count);
  endtask

  initial begin
    if (!$value$plusargs("words=%s", words_path) || !$value$plusargs("out=%s", out_path)
        || !$value$plusargs("acquire=%d", acquire_words))
      $fatal(1, "usage: +words=FILE +out=FILE +acquire=N");
    words_file = $fopen(words_path, "r");
    if (words_file == 0)
      $fatal(1, "cannot read %s", words_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0)
      $fatal(1, "cannot write %s", out_path);

    repeat (2) @(negedge wclk);
    reset_n = 1'b1;

    // data and the edge error of a word are registered on the edge after it is presented
    index = 0;
    while ($fscanf(words_file, "%h\n", value) == 1) begin
      @(negedge wclk);
      if (index > 0)
        write_line(index - 1);
      word = value;
      acquire = index < acquire_words;
      index++;
    end
    @(negedge wclk);
    if (index > 0)
      write_line(index - 1);

    $fclose(out_file);
    $display("REPLAY_DONE %0d", index);
    $finish;
  end

endmodule
