`timescale 1ns / 1ps
// Testbench of dowsa_logic against the real-number converter model and its decimator.
module tb_decim;

  localparam real PERIOD = 6.25;
  localparam real PI = 3.14159265358979;
  localparam int  LATENCY = 19;  // clocks from the model's output word to the same word out of dowsa_logic

  // SETTINGS
  int  words = 1000;             // output words compared before the run ends
  int  clock_limit = 200000;
  real amplitude = 0.0;          // volts differential at the source
  real tone = 0.0;
  real phase = 0.0;
  real dc = 0.0;
  real vin_step = PERIOD / 4;
  int  cal_clock = 0;            // clock of cal_start, 0 for none
  int  reset_clock = 0;          // clock of a second reset, 0 for none
  int  unknown_clock = 0;        // clock at which tap 0 of ring P reaches the logic as x, 0 for none
  int  still_clock = 0;          // clock from which ring P's taps stay low, 0 for never

  initial begin
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("clock_limit=%d", clock_limit));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("tone=%f", tone));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("vin_step=%f", vin_step));
    void'($value$plusargs("cal_clock=%d", cal_clock));
    void'($value$plusargs("reset_clock=%d", reset_clock));
    void'($value$plusargs("unknown_clock=%d", unknown_clock));
    void'($value$plusargs("still_clock=%d", still_clock));
  end

  // CONVERTER
  int          clock = 0;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        cal_start = 1'b0;
  logic        idle = 1'b0;
  real         vin = 0.0;
  logic        pwm;
  logic [29:0] tapq, tapq_held, tapq_logic;
  logic [19:0] data;
  logic        data_valid;
  logic [15:0] invalid_count;
  logic [4:0]  trim_lc, trim_vco;
  logic        cal_busy, cal_done, cal_error;

  dowsa_model model (.vin, .clk, .trim_lc, .trim_vco, .pwm, .tapq);

  // Ring P's taps held all low, which an inverter ring cannot hold: every word then holds 14 edges once the odd
  // taps are inverted
  assign tapq_held  = (still_clock > 0 && clock >= still_clock) ? {tapq[29:15], 15'd0} : tapq;
  assign tapq_logic = (unknown_clock > 0 && clock == unknown_clock) ? {tapq_held[29:1], 1'bx} : tapq_held;

  dowsa_logic dut (
    .clk, .rst_n, .tapq(tapq_logic), .pwm, .cal_start, .data, .data_valid, .invalid_count, .trim_lc, .trim_vco,
    .cal_busy, .cal_done, .cal_error
  );

  logic signed [19:0] reference_data;
  logic               reference_valid;
  int                 reference_invalid;
  logic [5:0]         reference_advance_sum;
  logic               reference_locked;

  dowsa_decim_model reference (
    .clk, .rst_n, .tapq(tapq_held), .data(reference_data), .data_valid(reference_valid), .invalid_count(reference_invalid),
    .advance_sum(reference_advance_sum), .locked(reference_locked)
  );

  // STIMULUS
  // The input is held idle from cal_start until cal_done, as the receiver must hold it.
  always #(PERIOD / 2) clk = ~clk;

  // Each update takes the tone at the middle of its own interval
  always #(vin_step)
    vin = idle ? 0.0 : dc + amplitude * $sin(2 * PI * tone * ($realtime + vin_step / 2) * 1e-9 + phase);

  always @(posedge clk) begin
    clock <= clock + 1;
    if (reset_clock > 0 && clock == reset_clock) rst_n <= 1'b0;
    if (cal_clock > 0 && clock == cal_clock) begin
      cal_start <= 1'b1;
      idle      <= 1'b1;
    end
    if (cal_clock > 0 && clock == cal_clock + 4) cal_start <= 1'b0;
    if (cal_done && !cal_start) idle <= 1'b0;
  end

  // Reset is released on a falling edge, away from the rising edge that the logic uses
  always @(negedge clk)
    if (clock == 2 || (reset_clock > 0 && clock == reset_clock + 3)) rst_n <= 1'b1;

  // CHECKS
  // Outputs are read on the falling edge, half a clock after both decimators have updated. The model's words
  // are delayed by the RTL's pipeline before they are compared, and its ring figures by the RTL's decode stage.
  logic               model_valid_line [LATENCY];
  logic signed [19:0] model_data_line [LATENCY];
  logic               model_valid;
  logic signed [19:0] model_data;
  logic [5:0]         model_advance_sum;
  logic               model_locked;
  int                 model_invalid;

  assign model_valid = model_valid_line[LATENCY - 1];
  assign model_data  = model_data_line[LATENCY - 1];

  always @(negedge clk) begin
    for (int k = LATENCY - 1; k >= 0; k--) begin
      model_valid_line[k] <= !rst_n ? 1'b0 : (k == 0) ? reference_valid : model_valid_line[k - 1];
      model_data_line[k]  <= (k == 0) ? reference_data : model_data_line[k - 1];
    end
    model_advance_sum <= !rst_n ? '0 : reference_advance_sum;
    model_locked      <= !rst_n ? 1'b0 : reference_locked;
    model_invalid     <= !rst_n ? 0 : reference_invalid;
  end

  int words_compared = 0, word_failures = 0, valid_failures = 0, advance_failures = 0, lock_failures = 0;
  int count_failures = 0, unknown_outputs = 0, done_clock = 0, lock_clock = 0;
  logic [48:0] outputs;

  assign outputs = {data, data_valid, invalid_count, trim_lc, trim_vco, cal_busy, cal_done, cal_error};

  always @(negedge clk) begin
    for (int k = 0; k < 49; k++) if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown_outputs++;

    if (rst_n) begin
      if (data_valid !== model_valid) begin
        valid_failures++;
        if (valid_failures <= 5) $display("note: clock %0d data_valid %b, model %b", clock, data_valid, model_valid);
      end else if (data_valid) begin
        words_compared++;
        if ($signed(data) !== model_data) begin
          word_failures++;
          if (word_failures <= 5) $display("note: clock %0d word %0d, model %0d", clock, $signed(data), model_data);
        end
      end

      if (dut.advance_sum !== model_advance_sum) advance_failures++;
      if (dut.locked !== model_locked) lock_failures++;
      if (dut.locked && lock_clock == 0) lock_clock = clock;
      if (32'(invalid_count) !== ((model_invalid > 65535) ? 65535 : model_invalid)) count_failures++;
      if (cal_done && done_clock == 0) done_clock = clock;
    end

    if (words_compared >= words && (cal_clock == 0 || done_clock > 0)) finish_run(1);
    if (clock >= clock_limit) finish_run(0);
  end

  // REPORT
  // An unknown count or code is printed as -1, which fails every comparison
  function automatic int known(input logic [15:0] value);
    return $isunknown(value) ? -1 : int'(value);
  endfunction

  task automatic finish_run(input logic complete);
    $display("clocks = %0d", clock);
    $display("words_compared = %0d", words_compared);
    $display("word_failures = %0d", word_failures);
    $display("valid_failures = %0d", valid_failures);
    $display("advance_failures = %0d", advance_failures);
    $display("lock_failures = %0d", lock_failures);
    $display("count_failures = %0d", count_failures);
    $display("invalid_words = %0d", known(invalid_count));
    $display("model_invalid_words = %0d", model_invalid);
    $display("lock_clock = %0d", lock_clock);
    $display("cal_done_clock = %0d", done_clock);
    $display("trim_lc = %0d", known(16'(trim_lc)));
    $display("trim_vco = %0d", known(16'(trim_vco)));
    $display("cal_error = %0d", known(16'(cal_error)));
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("complete = %0d", complete);
    $finish;
  endtask

endmodule
