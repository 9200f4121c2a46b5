// Two-flop release of the external reset into the word-clock domain.
`timescale 1ns / 1ps
module reset_sync (
  input  logic clk,
  input  logic rst,
  output logic rst_n
);

  logic [1:0] stages;

  always_ff @(posedge clk or posedge rst)
    if (rst)
      stages <= 2'b00;
    else
      stages <= {stages[0], 1'b1};

  assign rst_n = stages[1];

endmodule
