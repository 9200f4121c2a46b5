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

  // The ones of each half word are counted in one clock and added in the next, and trial and hold
  // are delayed with them, so a judgement covers the same words as without the registers and ends
  // two clocks later. The count of a whole word in one clock was the logic's longest path at slow.
  localparam int HALF = WIDTH / 2;
  localparam int HALF_BITS = $clog2(HALF + 1);

  logic [HALF_BITS-1:0]  low_count, high_count;
  logic [HALF_BITS-1:0]  low_ones, high_ones;
  logic [COUNT_BITS-1:0] word_ones;
  logic                  trial_half, trial_late;
  logic                  hold_half, hold_late;

  tree_sum #(.COUNT(HALF), .WIDTH(1), .SUM_BITS(HALF_BITS)) ones_in_low (.values(bits[HALF-1:0]), .sum(low_count));
  tree_sum #(.COUNT(HALF), .WIDTH(1), .SUM_BITS(HALF_BITS)) ones_in_high (.values(bits[WIDTH-1:HALF]),
                                                                          .sum(high_count));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      low_ones <= '0;
      high_ones <= '0;
      word_ones <= '0;
      trial_half <= 1'b0;
      trial_late <= 1'b0;
      hold_half <= 1'b0;
      hold_late <= 1'b0;
    end else begin
      low_ones <= low_count;
      high_ones <= high_count;
      word_ones <= COUNT_BITS'(low_ones) + COUNT_BITS'(high_ones);
      trial_half <= trial;
      trial_late <= trial_half;
      hold_half <= hold;
      hold_late <= hold_half;
    end

  // VOTE
  // Each threshold is kept as the ones still missing to reach it, so the last word is compared
  // with it directly and not added to the ones counted first. A threshold starts below the
  // judgement's whole count and falls by less than that count, so it needs one bit more than the
  // count as a sign. Wider tallies made the subtraction the logic's longest path at slow.
  localparam int TALLY_BITS = $clog2(WIDTH * 255 + 1) + 1;

  logic               busy;
  logic               trial_seen;
  logic               new_trial;
  logic [7:0]         waiting;
  logic [7:0]         remaining;
  logic [7:0]         words;
  logic [15:0]        total_bits;
  logic signed [TALLY_BITS-1:0] to_half;  // ones short of more than half
  logic signed [TALLY_BITS-1:0] to_three_quarters;
  logic signed [TALLY_BITS-1:0] to_quarter;
  logic signed [TALLY_BITS-1:0] last_ones;

  // A trial held for more than one clock starts one judgement only.
  assign new_trial = trial_late && !trial_seen;
  assign words = (judge_words == 0) ? 8'd1 : judge_words;
  assign total_bits = 16'(WIDTH) * 16'(words);
  assign last_ones = TALLY_BITS'(word_ones);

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
        to_half <= TALLY_BITS'(total_bits >> 1);
        to_three_quarters <= TALLY_BITS'(total_bits >> 1) + TALLY_BITS'(total_bits >> 2);
        to_quarter <= TALLY_BITS'(total_bits >> 2);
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
