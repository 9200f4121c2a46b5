// Majority vote of a forced sampler's bits after each trial code of a trim search.
`timescale 1ns / 1ps
module trim_judge #(
  parameter int WIDTH = 32
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             trial,
  input  logic             hold,      // drops a judgement in progress
  input  logic [WIDTH-1:0] bits,
  input  logic [7:0]       settle_words,
  input  logic [7:0]       judge_words,
  output logic             judge,
  output logic             high,
  output logic             lopsided   // three quarters of the bits or more on the side of high
);

  logic        busy;
  logic        trial_seen;
  logic        new_trial;
  logic [7:0]  waiting;
  logic [7:0]  remaining;
  logic [15:0] ones;
  logic [15:0] total_ones;
  logic [15:0] total_bits;
  logic [7:0]  words;
  logic        one_sided;

  // A trial held for more than one clock starts one judgement only.
  assign new_trial = trial && !trial_seen;
  assign words = (judge_words == 0) ? 8'd1 : judge_words;
  assign total_ones = ones + 16'($countones(bits));
  assign total_bits = 16'(WIDTH) * 16'(words);
  assign one_sided = {total_ones, 2'b00} >= 18'(total_bits) * 18'd3 || {total_ones, 2'b00} <= {2'b00, total_bits};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      trial_seen <= 1'b0;
      waiting <= '0;
      remaining <= '0;
      ones <= '0;
      judge <= 1'b0;
      high <= 1'b0;
      lopsided <= 1'b0;
    end else begin
      judge <= 1'b0;
      trial_seen <= trial;
      if (hold)
        busy <= 1'b0;
      else if (new_trial) begin
        busy <= 1'b1;
        waiting <= settle_words;
        remaining <= words;
        ones <= '0;
      end else if (busy) begin
        if (waiting != 0)
          waiting <= waiting - 8'd1;
        else if (remaining == 1) begin
          busy <= 1'b0;
          judge <= 1'b1;
          high <= {total_ones, 1'b0} > {1'b0, total_bits};
          lopsided <= one_sided;
        end else begin
          remaining <= remaining - 8'd1;
          ones <= total_ones;
        end
      end
    end

endmodule
