`timescale 1ns / 1ps
// Testbench driving dowsa_logic with tap words read from a file.
module tb_words;

  localparam real PERIOD = 6.25;
  localparam real TAPQ_DELAY = 1.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [29:0] tapq = '0;
  logic [19:0] data;
  logic        data_valid;
  logic [15:0] invalid_count;
  logic [4:0]  trim_lc, trim_vco;
  logic        cal_busy, cal_done;

  dowsa_logic dut (
    .clk, .rst_n, .tapq, .pwm(1'b0), .cal_start(1'b0), .data, .data_valid, .invalid_count, .trim_lc, .trim_vco,
    .cal_busy, .cal_done
  );

  // WORDS
  // Each line holds ring P's word of a rising edge and ring N's word of the falling edge after it, in hex
  int          clocks, file, out, clock;
  logic [14:0] word_p [$];
  logic [14:0] word_n [$];
  string       words_name, output_name;

  initial begin
    logic [14:0] p, n;
    if (!$value$plusargs("words=%s", words_name) || !$value$plusargs("output=%s", output_name)) begin
      $display("error: +words and +output are needed");
      $finish(1);
    end
    file = $fopen(words_name, "r");
    if (file == 0) begin
      $display("error: cannot open %s", words_name);
      $finish(1);
    end
    while ($fscanf(file, "%h %h\n", p, n) == 2) begin
      word_p.push_back(p);
      word_n.push_back(n);
    end
    $fclose(file);
    clocks = word_p.size();
    out = $fopen(output_name, "w");
  end

  // CLOCK AND DRIVE
  // The words are driven from the first clock, so reset is released with a sampled word at every capture
  always #(PERIOD / 2) clk = ~clk;

  initial begin
    clock = 0;
    #(2 * PERIOD + 1.0) rst_n = 1'b1;
  end

  always @(posedge clk)
    if (clock < clocks) tapq[14:0] <= #(TAPQ_DELAY) word_p[clock];

  always @(negedge clk) begin
    if (clock < clocks) tapq[29:15] <= #(TAPQ_DELAY) word_n[clock];
    clock = clock + 1;
    if (clock == clocks) begin
      $fdisplay(out, "invalid_count %0d", invalid_count);
      $fclose(out);
      $finish;
    end
  end

  // OUTPUT
  always @(posedge clk) if (data_valid) $fdisplay(out, "word %0d %0d", clock, $signed(data));

endmodule
