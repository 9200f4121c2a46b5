// Joins two time-ordered 64-bit words into one 128-bit word at half the word rate.
`timescale 1ns / 1ps
module retimer (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [63:0]  ordered,        // one word in time order
  output logic [127:0] word128,
  output logic         word128_valid,  // high for the word clock in which word128 is new
  output logic         clk_half
);

  logic        phase;
  logic [63:0] earlier;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase <= 1'b0;
      earlier <= '0;
      word128 <= '0;
      word128_valid <= 1'b0;
      clk_half <= 1'b0;
    end else begin
      phase <= !phase;
      word128_valid <= phase;
      if (phase) begin
        word128 <= {ordered, earlier};
        clk_half <= 1'b0;
      end else begin
        earlier <= ordered;
        clk_half <= 1'b1;
      end
    end

endmodule
