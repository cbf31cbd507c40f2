`timescale 1ns / 1ps
// Start-up search of the ring bias trim and the limit-cycle trim.
module dowsa_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,          // the receiver must hold the converter input idle from start until done
  input  logic       pwm,            // asynchronous
  input  logic [5:0] advance_sum,
  input  logic       locked,
  output logic [4:0] trim_lc,
  output logic [4:0] trim_vco,
  output logic       busy,
  output logic       done,
  output logic       error           // with done: no lock within LOCK_TIMEOUT clocks, reset codes kept
);

  localparam logic [4:0] TYPICAL_CODE = 5'd11;
  localparam int VCO_SETTLE = 32;
  localparam int VCO_CLOCKS = 64;
  localparam int VCO_TARGET = 33 * VCO_CLOCKS;   // (f_low + f_high) / fclk in states a clock, both rings
  localparam int LC_SETTLE  = 64;
  localparam int LC_CLOCKS  = 1024;
  localparam int LC_WEIGHT  = 7;
  localparam int LC_TARGET  = LC_CLOCKS;         // fclk / 3.5 gives LC_CLOCKS / 7 cycles of the halved PWM
  localparam int LOCK_TIMEOUT = 1024;            // ten times the clocks a three-edge start takes to lock

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, SUBTRACT, ABSOLUTE, COMPARE, DECIDE} mode_t;

  // PWM EDGES
  // The PWM is synchronised before it is divided, so no flop is clocked by the asynchronous pin. At idle input
  // each PWM level lasts about 1.75 clocks, which the synchroniser never misses.
  logic pwm_sync, pwm_last, half, half_last, half_rise;

  dowsa_sync pwm_synchroniser (.clk, .rst_n, .level(pwm), .level_sync(pwm_sync));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {pwm_last, half, half_last} <= '0;
    else begin
      pwm_last  <= pwm_sync;
      half      <= half ^ (pwm_sync & ~pwm_last);
      half_last <= half;
    end

  assign half_rise = half & ~half_last;

  // MEASUREMENT
  // Each halved PWM cycle counts LC_WEIGHT, so both searches compare a count with a fixed target.
  mode_t              mode;
  logic               lc_search;                 // TRIM_LC under test, else TRIM_VCO
  logic               start_last;
  logic [5:0]         increment;
  logic [9:0]         timer;
  logic [9:0]         waited;                    // clocks spent waiting for locked
  logic [11:0]        total, distance, best_distance;
  logic signed [12:0] difference;
  logic               reached, above, nearer;
  logic [4:0]         best_code, result, mask, next_result, next_mask;

  // Successive approximation of TRIM_LC: a limit cycle above target needs more C_int, so the bit is kept
  assign next_result = (above && mask != 0) ? result | mask : result;
  assign next_mask   = mask >> 1;

  // SEQUENCE
  // Each measurement starts on locked, so the search waits while the rings hold other than one edge.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode          <= IDLE;
      lc_search     <= 1'b0;
      start_last    <= 1'b0;
      increment     <= '0;
      timer         <= '0;
      waited        <= '0;
      total         <= '0;
      difference    <= '0;
      distance      <= '0;
      best_distance <= '1;
      reached       <= 1'b0;
      above         <= 1'b0;
      nearer        <= 1'b0;
      best_code     <= '0;
      result        <= '0;
      mask          <= '0;
      trim_lc       <= TYPICAL_CODE;
      trim_vco      <= TYPICAL_CODE;
      busy          <= 1'b0;
      done          <= 1'b0;
      error         <= 1'b0;
    end else begin
      start_last <= start;
      increment  <= lc_search ? (half_rise ? 6'(LC_WEIGHT) : 6'd0) : advance_sum;

      case (mode)
        IDLE:
          if (start && !start_last) begin
            busy          <= 1'b1;
            done          <= 1'b0;
            error         <= 1'b0;
            lc_search     <= 1'b0;
            trim_vco      <= '0;
            best_distance <= '1;
            timer         <= 10'(VCO_SETTLE - 1);
            mode          <= SETTLE;
          end

        // The timer counts down to zero, which keeps its own path short. A ring that never gives 64 valid
        // words in a row ends the sequence with error and the reset codes.
        SETTLE:
          if (timer != 0) begin
            timer  <= timer - 10'd1;
            waited <= '0;
          end else if (locked) begin
            timer <= lc_search ? 10'(LC_CLOCKS - 1) : 10'(VCO_CLOCKS - 1);
            total <= '0;
            mode  <= COUNT;
          end else if (waited == 10'(LOCK_TIMEOUT - 1)) begin
            trim_lc  <= TYPICAL_CODE;
            trim_vco <= TYPICAL_CODE;
            busy     <= 1'b0;
            done     <= 1'b1;
            error    <= 1'b1;
            mode     <= IDLE;
          end else begin
            waited <= waited + 10'd1;
          end

        COUNT: begin
          total <= total + 12'(increment);
          timer <= timer - 10'd1;
          if (timer == 0) mode <= SUBTRACT;
        end

        SUBTRACT: begin
          difference <= $signed({1'b0, total}) - (lc_search ? 13'(LC_TARGET) : 13'(VCO_TARGET));
          mode       <= ABSOLUTE;
        end

        ABSOLUTE: begin
          distance <= difference[12] ? 12'(-difference) : 12'(difference);
          reached  <= !difference[12];
          above    <= !difference[12] && difference != 0;
          mode     <= COMPARE;
        end

        COMPARE: begin
          nearer <= distance < best_distance;
          mode   <= DECIDE;
        end

        // TRIM_VCO climbs from code 0 and stops at the first code that reaches the target, so no ring passes
        // the clock. TRIM_LC is found by successive approximation.
        DECIDE: begin
          if (nearer) begin
            best_distance <= distance;
            best_code     <= lc_search ? trim_lc : trim_vco;
          end
          mode <= SETTLE;

          if (!lc_search) begin
            if (reached || trim_vco == 5'd31) begin
              timer         <= 10'(LC_SETTLE - 1);
              trim_vco      <= nearer ? trim_vco : best_code;
              lc_search     <= 1'b1;
              best_distance <= '1;
              result        <= '0;
              mask          <= 5'b10000;
              trim_lc       <= 5'b10000;
            end else begin
              timer    <= 10'(VCO_SETTLE - 1);
              trim_vco <= trim_vco + 5'd1;
            end
          end else begin
            timer  <= 10'(LC_SETTLE - 1);
            result <= next_result;
            mask   <= next_mask;
            if (next_mask != 0) begin
              trim_lc <= next_result | next_mask;
            end else if (mask != 0 && next_result == 0) begin
              // every trial was below target and code 0 is not measured yet
              trim_lc <= '0;
            end else begin
              trim_lc <= nearer ? trim_lc : best_code;
              busy    <= 1'b0;
              done    <= 1'b1;
              mode    <= IDLE;
            end
          end
        end

        default: mode <= IDLE;
      endcase
    end

endmodule
