`timescale 1ns / 1ps
// Ring phase decoder, carrier comb and sinc2 decimator by 40.
module dowsa_decim (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [29:0]        tapq,            // [14:0] ring P on the rising edge, [29:15] ring N on the falling edge
  output logic signed [19:0] data,
  output logic               data_valid,      // one clock in 40
  output logic [15:0]        invalid_count,   // saturates
  output logic [5:0]         advance_sum,     // both rings, last clock
  output logic               locked           // 64 valid word pairs in a row
);

  localparam int DECIMATION = 40;
  localparam int LOCK_WORDS = 64;
  localparam int SINC_START = 15;                 // aligns the blocks of 40 with the first pair after reset
  localparam int HOLD_PHASE = 2;                  // first comb ready after the sample at phase 39
  localparam int WORD_PHASE = 4;                  // second comb ready
  localparam logic [14:0] ODD_TAPS = 15'b010_1010_1010_1010;

  // CAPTURE
  // Each word is taken a full clock after its own sampling edge, so the samplers keep a whole period. Ring P
  // waits one more rising edge, so each pair holds words sampled half a clock apart.
  logic [14:0] capture_p, capture_n, word_p, word_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) capture_n <= '0;
    else        capture_n <= tapq[29:15];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      capture_p <= '0;
      word_p    <= '0;
      word_n    <= '0;
    end else begin
      capture_p <= tapq[14:0];
      word_p    <= capture_p;
      word_n    <= capture_n;
    end

  // The first sampled pair reaches the decode registers on the third clock after reset
  logic [SINC_START:0] filled;
  logic                decode_ready, sinc_ready;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) filled <= '0;
    else        filled <= {filled[SINC_START - 1:0], 1'b1};

  assign decode_ready = filled[2];
  assign sinc_ready   = filled[SINC_START];

  // DECODE
  // With the odd taps inverted, and the whole word inverted when tap 0 is low, a one-edge word is a thermometer
  // of m ones (1 to 15). Its state is m, or 15 + m modulo 30 when tap 0 was low. The state and the state plus
  // and minus 30 are encoded from the position of the edge, so the hold stage needs no adder ahead of its own.
  logic [4:0]        decoded [2];
  logic [5:0]        decoded_up [2];              // state + 30
  logic signed [5:0] decoded_down [2];            // state - 30
  logic              valid [2];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int r = 0; r < 2; r++) begin
        decoded[r]      <= '0;
        decoded_up[r]   <= '0;
        decoded_down[r] <= '0;
        valid[r]        <= 1'b0;
      end
    end else begin
      for (int r = 0; r < 2; r++) begin
        logic [14:0] word, normal, thermometer, edge_at, same;
        logic [4:0]  found, group_any, group_many;
        logic        any, many;

        word        = (r == 0) ? word_p : word_n;
        normal      = word ^ ODD_TAPS;
        thermometer = normal[0] ? normal : ~normal;
        edge_at     = thermometer & ~{1'b0, thermometer[14:1]};
        found       = '0;
        for (int k = 0; k < 15; k++)
          found = found | ({5{edge_at[k]}} & (normal[0] ? 5'(k + 1) : 5'((k + 16) % 30)));

        // one adjacent pair at the same level, tap 14 to tap 0 included, checked in five groups of three
        same = ~(word ^ {word[0], word[14:1]});
        for (int g = 0; g < 5; g++) begin
          group_any[g]  = same[3 * g] | same[3 * g + 1] | same[3 * g + 2];
          group_many[g] = (same[3 * g] & same[3 * g + 1]) | (same[3 * g] & same[3 * g + 2])
                        | (same[3 * g + 1] & same[3 * g + 2]);
        end
        any  = |group_any;
        many = |group_many;
        for (int g = 0; g < 5; g++)
          for (int h = 0; h < 5; h++)
            if (h > g) many = many | (group_any[g] & group_any[h]);

        decoded[r]      <= found;
        decoded_up[r]   <= 6'(found) + 6'd30;
        decoded_down[r] <= 6'(found) - 6'd30;
        valid[r]        <= any & ~many;
      end
    end

  // RING STATES
  // An invalid word takes the last state plus the last advance. Until a ring's first valid word there is no
  // state to continue from, so its advance stays 0. Each sum is formed with and without the wrap of 30 and
  // the sign picks one.
  logic [4:0]        state [2];
  logic [4:0]        advance [2];
  logic signed [5:0] advance_down [2];            // advance - 30
  logic              started [2];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int r = 0; r < 2; r++) begin
        state[r]        <= '0;
        advance[r]      <= '0;
        advance_down[r] <= -6'sd30;
        started[r]      <= 1'b0;
      end
    end else if (decode_ready) begin
      for (int r = 0; r < 2; r++) begin
        logic signed [5:0] step, step_down, held_down;
        logic [4:0]        step_up, held;

        step      = 6'(decoded[r]) - 6'(state[r]);
        step_up   = 5'(decoded_up[r] - 6'(state[r]));
        step_down = decoded_down[r] - 6'(state[r]);
        held      = state[r] + advance[r];
        held_down = 6'(state[r]) + advance_down[r];

        if (valid[r]) begin
          state[r]   <= decoded[r];
          started[r] <= 1'b1;
          if (started[r]) begin
            advance[r]      <= step[5] ? step_up : 5'(step);
            advance_down[r] <= step[5] ? step : step_down;
          end
        end else begin
          state[r] <= held_down[5] ? held : 5'(held_down);
        end
      end
    end

  assign advance_sum = 6'(advance[0]) + 6'(advance[1]);

  // WORD CHECKS
  logic [6:0] valid_run;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      invalid_count <= '0;
      valid_run     <= '0;
    end else if (decode_ready) begin
      if (valid[0] && valid[1]) begin
        if (valid_run != 7'(LOCK_WORDS)) valid_run <= valid_run + 7'd1;
      end else begin
        valid_run <= '0;
      end
      if (invalid_count >= 16'hfffe)
        invalid_count <= (valid[0] && valid[1]) ? invalid_count : 16'hffff;
      else
        invalid_count <= invalid_count + 16'(!valid[0]) + 16'(!valid[1]);
    end

  assign locked = valid_run == 7'(LOCK_WORDS);

  // CARRIER COMB
  // Moving sums of 4 and 5 built from two-input adders, one adder a clock. The last adder is split in two
  // halves over two clocks.
  logic signed [5:0]  difference, difference_last;
  logic signed [6:0]  pair_sum, pair_sum_line [2];
  logic signed [7:0]  sum4, sum4_last;
  logic signed [8:0]  sum4_pair, sum4_pair_line [2];
  logic signed [9:0]  sum4_quad;
  logic [5:0]         sum5_low;
  logic               sum5_carry;
  logic signed [3:0]  quad_high;
  logic signed [1:0]  last_high;
  logic signed [10:0] sum5;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      difference        <= '0;
      difference_last   <= '0;
      pair_sum          <= '0;
      pair_sum_line[0]  <= '0;
      pair_sum_line[1]  <= '0;
      sum4              <= '0;
      sum4_last         <= '0;
      sum4_pair         <= '0;
      sum4_pair_line[0] <= '0;
      sum4_pair_line[1] <= '0;
      sum4_quad         <= '0;
      sum5_low          <= '0;
      sum5_carry        <= 1'b0;
      quad_high         <= '0;
      last_high         <= '0;
      sum5              <= '0;
    end else begin
      difference        <= $signed({1'b0, advance[0]}) - $signed({1'b0, advance[1]});
      difference_last   <= difference;
      pair_sum          <= 7'(difference) + 7'(difference_last);
      pair_sum_line[0]  <= pair_sum;
      pair_sum_line[1]  <= pair_sum_line[0];
      sum4              <= 8'(pair_sum) + 8'(pair_sum_line[1]);
      sum4_last         <= sum4;
      sum4_pair         <= 9'(sum4) + 9'(sum4_last);
      sum4_pair_line[0] <= sum4_pair;
      sum4_pair_line[1] <= sum4_pair_line[0];
      sum4_quad         <= 10'(sum4_pair) + 10'(sum4_pair_line[1]);

      {sum5_carry, sum5_low} <= 7'(sum4_quad[5:0]) + 7'(sum4_last[5:0]);
      quad_high              <= sum4_quad[9:6];
      last_high              <= sum4_last[7:6];
      sum5                   <= {5'(quad_high) + 5'(last_high) + 5'(sum5_carry), sum5_low};
    end

  // INTEGRATORS
  // Both integrators wrap, which leaves the output exact modulo 2^20. Each is split into three 7-bit parts with
  // the carries registered between them, so every part runs one clock behind the part below and the lower
  // parts are delayed to line up again.
  logic [20:0] integrator_in [2], integrator_out [2];

  assign integrator_in[0] = 21'(sum5);
  assign integrator_in[1] = integrator_out[0];

  for (genvar i = 0; i < 2; i++) begin : integrator
    logic [6:0]  part0, part1, part2, part0_line [2], part1_last;
    logic        carry0, carry1;
    logic [13:0] upper_last;                      // input bits 20:7, one clock late
    logic [6:0]  top_line;                        // input bits 20:14, two clocks late

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n) begin
        {upper_last, top_line, carry0, carry1} <= '0;
        {part0, part1, part2, part1_last}      <= '0;
        part0_line[0] <= '0;
        part0_line[1] <= '0;
      end else begin
        upper_last      <= integrator_in[i][20:7];
        top_line        <= upper_last[13:7];
        {carry0, part0} <= 8'(part0) + 8'(integrator_in[i][6:0]);
        {carry1, part1} <= 8'(part1) + 8'(upper_last[6:0]) + 8'(carry0);
        part2           <= part2 + top_line + 7'(carry1);
        part0_line[0]   <= part0;
        part0_line[1]   <= part0_line[0];
        part1_last      <= part1;
      end

    assign integrator_out[i] = {part2, part1_last, part0_line[1]};
  end

  // COMBS
  // At the decimation rate, each subtraction is also split into halves over two clocks
  logic [5:0]  phase;
  logic        sampled;
  logic [19:0] sample, sample_last, comb1, comb1_hold, comb1_hold_last;
  logic [10:0] comb1_low, comb2_low;
  logic [9:0]  comb1_high, comb2_high;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase           <= '0;
      sampled         <= 1'b0;
      sample          <= '0;
      sample_last     <= '0;
      comb1_low       <= '0;
      comb1_high      <= '0;
      comb1           <= '0;
      comb1_hold      <= '0;
      comb1_hold_last <= '0;
      comb2_low       <= '0;
      comb2_high      <= '0;
      data            <= '0;
      data_valid      <= 1'b0;
    end else begin
      if (sinc_ready) phase <= (phase == 6'(DECIMATION - 1)) ? '0 : phase + 6'd1;
      if (sinc_ready && phase == 6'(DECIMATION - 1)) begin
        sample      <= integrator_out[1][19:0];
        sample_last <= sample;
        sampled     <= 1'b1;
      end

      comb1_low  <= 11'(sample[9:0]) - 11'(sample_last[9:0]);
      comb1_high <= sample[19:10] - sample_last[19:10];
      comb1      <= {comb1_high - 10'(comb1_low[10]), comb1_low[9:0]};
      if (phase == 6'(HOLD_PHASE)) begin
        comb1_hold      <= comb1;
        comb1_hold_last <= comb1_hold;
      end

      comb2_low  <= 11'(comb1_hold[9:0]) - 11'(comb1_hold_last[9:0]);
      comb2_high <= comb1_hold[19:10] - comb1_hold_last[19:10];
      data_valid <= sampled && phase == 6'(WORD_PHASE);
      if (phase == 6'(WORD_PHASE)) data <= {comb2_high - 10'(comb2_low[10]), comb2_low[9:0]};
    end

endmodule
