`timescale 1ns / 1fs

// Testbench of the real-number model: clock, input tone, trims, decimator and the result files.
module dowsa_model_run;

  localparam real HALF_PERIOD = 3.125;     // ns, 160 MHz
  localparam real FIRST_EDGE = 1.0;        // ns, first rising edge as in dowsa.ideal.convert
  localparam int  RESET_CLOCKS = 7;        // puts each word's last clock 6 after a multiple of 40, as dowsa.ideal.convert

  // SETTINGS
  real   amplitude = 0.0, tone = 0.0, tone_phase = 0.0, dc = 0.0;  // volts differential at the source, Hz, rad
  int    lc_code = 11, vco_code = 11;
  int    words = 16, settle_words = 0;
  int    vin_steps = 4;                    // input updates a clock
  string output_name = "", pwm_name = "", taps_name = "", replay_name = "", phase_name = "";

  logic        clk = 1'b0, rst_n = 1'b0;
  real         vin = 0.0;
  logic [4:0]  trim_lc, trim_vco;
  logic        pwm;
  logic [29:0] model_taps, replay_taps, tapq;
  logic        replaying = 1'b0;

  logic signed [19:0] data;
  logic        data_valid, locked;
  int          invalid_count;
  logic [5:0]  advance_sum;

  dowsa_model model (
    .vin(vin), .clk(clk), .trim_lc(trim_lc), .trim_vco(trim_vco), .pwm(pwm), .tapq(model_taps)
  );

  assign tapq = replaying ? replay_taps : model_taps;

  dowsa_decim_model decimator (
    .clk(clk), .rst_n(rst_n), .tapq(tapq), .data(data), .data_valid(data_valid),
    .invalid_count(invalid_count), .advance_sum(advance_sum), .locked(locked)
  );

  int output_file, pwm_file = 0, taps_file = 0, phase_file = 0, replay_file;
  int received = 0, clocks = 0, clock_limit;

  initial begin
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("tone=%f", tone));
    void'($value$plusargs("tone_phase=%f", tone_phase));
    void'($value$plusargs("dc=%f", dc));
    void'($value$plusargs("trim_lc=%d", lc_code));
    void'($value$plusargs("trim_vco=%d", vco_code));
    void'($value$plusargs("words=%d", words));
    void'($value$plusargs("settle_words=%d", settle_words));
    void'($value$plusargs("vin_steps=%d", vin_steps));
    void'($value$plusargs("pwm_output=%s", pwm_name));
    void'($value$plusargs("taps_output=%s", taps_name));
    void'($value$plusargs("replay=%s", replay_name));
    void'($value$plusargs("phase_output=%s", phase_name));
    if (!$value$plusargs("output=%s", output_name)) $fatal(1, "+output=<file> is required");
    if (lc_code < 0 || lc_code > 31 || vco_code < 0 || vco_code > 31) $fatal(1, "trim codes run from 0 to 31");
    if (words < 1 || settle_words < 0 || vin_steps < 1) $fatal(1, "words, settle_words and vin_steps out of range");

    output_file = $fopen(output_name, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", output_name);
    if (pwm_name != "") pwm_file = $fopen(pwm_name, "w");
    if (taps_name != "") taps_file = $fopen(taps_name, "w");
    if (phase_name != "") phase_file = $fopen(phase_name, "w");
    clock_limit = (settle_words + words + 2) * 40 + RESET_CLOCKS + 10;
    trim_lc <= 5'(lc_code);
    trim_vco <= 5'(vco_code);
  end

  // CLOCK AND RESET
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(HALF_PERIOD);
      clk = 1'b0;
      #(HALF_PERIOD);
    end
  end

  // released between the falling and the rising edge, so the first pair processed is sampled RESET_CLOCKS in
  initial #(FIRST_EDGE + (2 * RESET_CLOCKS + 1.5) * HALF_PERIOD) rst_n = 1'b1;

  // INPUT
  // Each update holds the tone's value at the middle of its own interval, so the held input has the tone's area.
  initial begin
    real hold, t;
    hold = 2.0 * HALF_PERIOD / vin_steps;
    forever begin
      t = ($realtime + hold / 2.0) * 1.0e-9;
      vin <= dc + (tone > 0.0 ? amplitude * $sin(2.0 * 3.141592653589793 * tone * t + tone_phase) : amplitude);
      #(hold);
    end
  end

  // REPLAYED WORDS
  // Each line holds the ring P and ring N words (decimal) of one clock; they reach tapq as the samplers would drive them.
  logic [14:0] replay_p [$], replay_n [$];

  initial begin
    int p, n;
    if (replay_name != "") begin
      replay_file = $fopen(replay_name, "r");
      if (replay_file == 0) $fatal(1, "cannot read %s", replay_name);
      while ($fscanf(replay_file, "%d %d\n", p, n) == 2) begin
        replay_p.push_back(15'(p));
        replay_n.push_back(15'(n));
      end
      if (!$feof(replay_file)) $fatal(1, "%s holds a line that is not two decimal words", replay_name);
      if (replay_p.size() == 0) $fatal(1, "%s holds no words", replay_name);
      replay_taps = {replay_n[0], replay_p[0]};
      replaying = 1'b1;
    end
  end

  always @(posedge clk)
    if (replaying) begin
      #(1.0);
      if (clocks > replay_p.size()) begin
        $fclose(output_file);
        $finish;
      end
      replay_taps[14:0] = replay_p[clocks - 1];
    end

  always @(negedge clk)
    if (replaying) begin
      #(1.0);
      if (clocks <= replay_n.size()) replay_taps[29:15] = replay_n[clocks - 1];
    end

  // RESULTS
  always @(posedge clk) begin
    if (taps_file != 0 && clocks > 0) $fdisplay(taps_file, "%0d %0d", model_taps[14:0], model_taps[29:15]);
    clocks++;
    if (clocks > clock_limit) $fatal(1, "no end after %0d clocks", clock_limit);
  end

  always @(posedge clk)
    if (data_valid) begin
      received++;
      if (received > settle_words) $fdisplay(output_file, "%0d %0d %0d", data, invalid_count, locked);
      if (received == settle_words + words) begin
        $fclose(output_file);
        if (pwm_file != 0) $fclose(pwm_file);
        if (taps_file != 0) $fclose(taps_file);
        if (phase_file != 0) $fclose(phase_file);
        $finish;
      end
    end

  always @(pwm)
    if (pwm_file != 0) $fdisplay(pwm_file, "%.17e %0d", model.pwm_time, pwm);

  // Each ring's continuous phase in cycles at the PWM edge. The level changes exactly at pwm_time, so the
  // checkpoint before it gives the phase there whether or not the switch has been checkpointed yet.
  always @(pwm)
    if (phase_file != 0 && model.ready) begin
      real phase_p;
      model.ring_at(0, model.pwm_time);
      phase_p = model.ring_phase;
      model.ring_at(1, model.pwm_time);
      $fdisplay(phase_file, "%.17e %0d %.17e %.17e", model.pwm_time, pwm, phase_p, model.ring_phase);
    end

endmodule
