`timescale 1ns / 1ps
// Decimator and start-up calibration joined to the pins of the analog top.
module dowsa_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [29:0] tapq,          // [14:0] ring P on the rising edge, [29:15] ring N on the falling edge
  input  logic        pwm,           // asynchronous
  input  logic        cal_start,     // the receiver must hold the converter input idle from cal_start until cal_done
  output logic [19:0] data,
  output logic        data_valid,
  output logic [15:0] invalid_count,
  output logic [4:0]  trim_lc,
  output logic [4:0]  trim_vco,
  output logic        cal_busy,
  output logic        cal_done,
  output logic        cal_error      // with cal_done: the rings never locked, trims left at their reset codes
);

  logic [5:0] advance_sum;
  logic       locked;

  dowsa_decim decim (
    .clk, .rst_n, .tapq, .data(data), .data_valid, .invalid_count, .advance_sum, .locked
  );

  dowsa_cal cal (
    .clk, .rst_n, .start(cal_start), .pwm, .advance_sum, .locked, .trim_lc, .trim_vco, .busy(cal_busy), .done(cal_done),
    .error(cal_error)
  );

endmodule
