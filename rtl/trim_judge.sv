// Majority vote of a forced sampler's bits after each trial code of a trim search.
`timescale 1ns / 1ps
module trim_judge #(
  parameter int WIDTH = 32   // a multiple of 4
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

  localparam int COUNT_BITS = $clog2(WIDTH + 1);

  // The ones of each word are counted in a clock of their own, and trial and hold are delayed with
  // them, so a judgement covers the same words as without the register and ends one clock later.
  logic [COUNT_BITS-1:0] word_count;
  logic [COUNT_BITS-1:0] word_ones;
  logic                  trial_late;
  logic                  hold_late;

  tree_sum #(.COUNT(WIDTH), .WIDTH(1), .SUM_BITS(COUNT_BITS)) ones_in_word (.values(bits), .sum(word_count));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      word_ones <= '0;
      trial_late <= 1'b0;
      hold_late <= 1'b0;
    end else begin
      word_ones <= word_count;
      trial_late <= trial;
      hold_late <= hold;
    end

  // VOTE
  // Each threshold is kept as the ones still missing to reach it, so the last word is compared
  // with it directly and not added to the ones counted first.
  logic               busy;
  logic               trial_seen;
  logic               new_trial;
  logic [7:0]         waiting;
  logic [7:0]         remaining;
  logic [7:0]         words;
  logic [15:0]        total_bits;
  logic signed [16:0] to_half;           // ones short of more than half
  logic signed [16:0] to_three_quarters;
  logic signed [16:0] to_quarter;
  logic signed [16:0] last_ones;

  // A trial held for more than one clock starts one judgement only.
  assign new_trial = trial_late && !trial_seen;
  assign words = (judge_words == 0) ? 8'd1 : judge_words;
  assign total_bits = 16'(WIDTH) * 16'(words);
  assign last_ones = 17'(word_ones);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy <= 1'b0;
      trial_seen <= 1'b0;
      waiting <= '0;
      remaining <= '0;
      to_half <= '0;
      to_three_quarters <= '0;
      to_quarter <= '0;
      judge <= 1'b0;
      high <= 1'b0;
      lopsided <= 1'b0;
    end else begin
      judge <= 1'b0;
      trial_seen <= trial_late;
      if (hold_late)
        busy <= 1'b0;
      else if (new_trial) begin
        busy <= 1'b1;
        waiting <= settle_words;
        remaining <= words;
        to_half <= 17'(total_bits >> 1);
        to_three_quarters <= 17'(total_bits >> 1) + 17'(total_bits >> 2);
        to_quarter <= 17'(total_bits >> 2);
      end else if (busy) begin
        if (waiting != 0)
          waiting <= waiting - 8'd1;
        else if (remaining == 1) begin
          busy <= 1'b0;
          judge <= 1'b1;
          high <= last_ones > to_half;
          lopsided <= last_ones >= to_three_quarters || last_ones <= to_quarter;
        end else begin
          remaining <= remaining - 8'd1;
          to_half <= to_half - last_ones;
          to_three_quarters <= to_three_quarters - last_ones;
          to_quarter <= to_quarter - last_ones;
        end
      end
    end

endmodule
