// Three-flop synchronizer for a level from outside the word-clock domain.
`timescale 1ns / 1ps
module bit_sync (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic [2:0] stages;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      stages <= 3'b000;
    else
      stages <= {stages[1:0], d};

  assign q = stages[2];

endmodule
