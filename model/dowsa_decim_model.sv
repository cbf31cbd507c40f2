`timescale 1ns / 1fs

// Behavioral decimator: decode, hold, carrier comb, P minus N and sinc2 by 40, with plain integer arithmetic.
module dowsa_decim_model (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [29:0]        tapq,
  output logic signed [19:0] data,
  output logic               data_valid,
  output int                 invalid_count,
  output logic [5:0]         advance_sum,
  output logic               locked
);

  localparam int STAGES = 15;
  localparam int STATES = 30;
  localparam int DECIMATION = 40;
  localparam int LOCK_WORDS = 64;
  localparam logic [14:0] ODD_TAPS = 15'h2AAA;

  // CAPTURE AND RETIMING
  logic [14:0] p_capture, n_capture, p_retimed, n_retimed;
  logic        p_captured, n_captured, pair_ready;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      n_capture  <= '0;
      n_captured <= 1'b0;
    end else begin
      n_capture  <= tapq[29:15];
      n_captured <= 1'b1;
    end

  // Ring P waits one more rising edge, so each pair holds the words sampled half a clock apart
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      p_capture  <= '0;
      p_captured <= 1'b0;
      p_retimed  <= '0;
      n_retimed  <= '0;
      pair_ready <= 1'b0;
    end else begin
      p_capture  <= tapq[14:0];
      p_captured <= 1'b1;
      p_retimed  <= p_capture;
      n_retimed  <= n_capture;
      pair_ready <= p_captured && n_captured;
    end

  // WORD ARITHMETIC
  function automatic int decode(input logic [14:0] word);
    logic [14:0] normal;
    int ones;
    normal = word ^ ODD_TAPS;
    ones = $countones(normal);
    return normal[0] ? ones : (STATES - ones) % STATES;
  endfunction

  // Icarus widens an inline operand of $countones, so the equal-tap mask gets its own variable
  function automatic int edge_count(input logic [14:0] word);
    logic [14:0] equal;
    equal = ~(word ^ {word[0], word[14:1]});
    return $countones(equal);
  endfunction

  // $countones is slow in Icarus, so every word's state and edge count are tabulated once
  byte decoded [1 << STAGES];
  byte edges [1 << STAGES];

  initial
    for (int word = 0; word < 1 << STAGES; word++) begin
      decoded[word] = byte'(decode(15'(word)));
      edges[word] = byte'(edge_count(15'(word)));
    end

  // RING STATE, COMB AND SINC2
  int     state_p, state_n;              // held phase states
  int     last_advance_p, last_advance_n;
  logic   started_p, started_n;          // a valid word has set the state
  int     valid_run;
  int     phase_count;

  // moving sums kept as running totals over circular buffers
  int steps_p [4], steps_n [4];
  int fours_p [5], fours_n [5];
  int differences [DECIMATION];
  int firsts [DECIMATION];              // first moving sums of 40
  int four_p, four_n, comb_p, comb_n;
  int first, second;                    // at most 29 x 20 x 1600 in size
  int at4, at5, at40;

  task automatic ring_step(input logic [14:0] word, inout int state, inout int last_advance,
                           inout logic started, output int step, output logic good);
    int found;
    good = edges[word] == 1;
    found = decoded[word];
    step = 0;
    if (good && started) begin
      step = found >= state ? found - state : found - state + STATES;
      last_advance = step;
      state = found;
    end else if (good) begin
      state = found;
      started = 1'b1;
    end else if (started) begin
      step = last_advance;
      state = state + step < STATES ? state + step : state + step - STATES;
    end
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state_p = 0;
      state_n = 0;
      last_advance_p = 0;
      last_advance_n = 0;
      started_p = 1'b0;
      started_n = 1'b0;
      valid_run = 0;
      phase_count = 0;
      foreach (steps_p[k]) begin
        steps_p[k] = 0;
        steps_n[k] = 0;
      end
      foreach (fours_p[k]) begin
        fours_p[k] = 0;
        fours_n[k] = 0;
      end
      foreach (differences[k]) begin
        differences[k] = 0;
        firsts[k] = 0;
      end
      four_p = 0;
      four_n = 0;
      comb_p = 0;
      comb_n = 0;
      first = 0;
      second = 0;
      at4 = 0;
      at5 = 0;
      at40 = 0;
      data <= '0;
      data_valid <= 1'b0;
      invalid_count <= 0;
      advance_sum <= '0;
      locked <= 1'b0;
    end else if (pair_ready) begin
      int step_p, step_n;
      logic good_p, good_n;

      ring_step(p_retimed, state_p, last_advance_p, started_p, step_p, good_p);
      ring_step(n_retimed, state_n, last_advance_n, started_n, step_n, good_n);
      invalid_count <= invalid_count + !good_p + !good_n;
      advance_sum <= 6'(step_p + step_n);

      valid_run = (good_p && good_n) ? (valid_run < LOCK_WORDS ? valid_run + 1 : valid_run) : 0;
      locked <= valid_run >= LOCK_WORDS;

      // carrier comb of 4 and 5 taps on each ring
      four_p += step_p - steps_p[at4];
      four_n += step_n - steps_n[at4];
      steps_p[at4] = step_p;
      steps_n[at4] = step_n;
      at4 = at4 == 3 ? 0 : at4 + 1;
      comb_p += four_p - fours_p[at5];
      comb_n += four_n - fours_n[at5];
      fours_p[at5] = four_p;
      fours_n[at5] = four_n;
      at5 = at5 == 4 ? 0 : at5 + 1;

      // sinc2 as two moving sums of 40 at the clock rate
      first += comb_p - comb_n - differences[at40];
      differences[at40] = comb_p - comb_n;
      second += first - firsts[at40];
      firsts[at40] = first;
      at40 = at40 == DECIMATION - 1 ? 0 : at40 + 1;

      // every 40th pair gives a word; values beyond 20 bits wrap
      data_valid <= phase_count == DECIMATION - 1;
      if (phase_count == DECIMATION - 1) data <= second[19:0];
      phase_count = (phase_count + 1) % DECIMATION;
    end else
      data_valid <= 1'b0;

endmodule
