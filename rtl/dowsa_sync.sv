`timescale 1ns / 1ps
// Two-flop synchroniser for an asynchronous level.
module dowsa_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic level,
  output logic level_sync
);

  logic meta;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {level_sync, meta} <= '0;
    else        {level_sync, meta} <= {meta, level};

endmodule
