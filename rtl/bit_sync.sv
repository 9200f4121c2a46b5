// Two-flop synchronizer for a level from outside the word-clock domain.
`timescale 1ns / 1ps
module bit_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic [1:0] stages;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stages <= 2'b00;
    else
      stages <= {stages[0], d};

  assign q = stages[1];

endmodule
