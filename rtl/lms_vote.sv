// Pipelined level and tail votes of the LMS over the eight slots of a word.
`timescale 1ns / 1ps
module lms_vote (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [127:0]      history,      // previous word in [63:0], this word in [127:64], time order
  input  logic [7:0]        err_held,
  input  logic [1:0]        dwell_class,
  input  logic [7:0]        tail_decay,   // per UI, in 1/256
  output logic signed [4:0] level_vote,   // votes of the word held VOTE_DEPTH clocks before
  output logic signed [4:0] tail_vote,
  output logic [7:0]        voted_err     // that word's error bits
);

  localparam int TAPS = 16;  // decided bits d[n-3] .. d[n-18] in the filtered data
  localparam int PAIRS = TAPS / 2;

  localparam logic [1:0] CLASS11 = 2'd0, CLASS10 = 2'd1;

  // FILTER WEIGHTS
  // Computed after reset and after every change of tail_decay, one multiplier bit a clock from the
  // lowest, with the partial product shifted right and a one added at bit 7 to round. This gives
  // (w * tail_decay + 128) >> 8 exactly. A ninth clock shifts the weight into the tap registers,
  // so the sixteen weights are in place 136 clocks after the change.
  logic [7:0] weight [TAPS];      // weight[0] for d[n-3]
  logic [7:0] decay_used;
  logic       computing;
  logic       weights_ready;
  logic [3:0] weight_tap;         // tap whose weight is being formed
  logic [3:0] multiplier_bit;
  logic [7:0] multiplier;
  logic [8:0] product;
  logic [9:0] product_next;
  logic [7:0] weight_before;

  assign product_next = {1'b0, product} + {2'd0, multiplier[0] ? weight_before : 8'd0}
                      + {9'd0, multiplier_bit == 4'd7};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int tap = 0; tap < TAPS; tap++)
        weight[tap] <= '0;
      decay_used <= '0;
      computing <= 1'b0;
      weights_ready <= 1'b0;
      weight_tap <= '0;
      multiplier_bit <= '0;
      multiplier <= '0;
      product <= '0;
      weight_before <= '0;
    end else if (!computing && (!weights_ready || decay_used != tail_decay)) begin
      for (int tap = 0; tap < TAPS - 1; tap++)
        weight[tap] <= weight[tap + 1];
      weight[TAPS - 1] <= 8'd255;
      decay_used <= tail_decay;
      computing <= 1'b1;
      weights_ready <= 1'b1;
      weight_tap <= 4'd1;
      multiplier_bit <= '0;
      multiplier <= tail_decay;
      product <= '0;
      weight_before <= 8'd255;
    end else if (computing) begin
      if (multiplier_bit != 4'd8) begin
        multiplier_bit <= multiplier_bit + 4'd1;
        multiplier <= multiplier >> 1;
        product <= product_next[9:1];
      end else begin
        for (int tap = 0; tap < TAPS - 1; tap++)
          weight[tap] <= weight[tap + 1];
        weight[TAPS - 1] <= product[7:0];
        weight_before <= product[7:0];
        multiplier_bit <= '0;
        multiplier <= decay_used;
        product <= '0;
        weight_tap <= weight_tap + 4'd1;
        if (weight_tap == 4'(TAPS - 1))
          computing <= 1'b0;
      end
    end

  // PAIR AND TOTAL WEIGHTS
  // The filtered data is 2 S - W, with S the sum of the weights of the taps that are one and W the
  // sum of all weights. Only its sign and whether it is zero are voted on, so S is summed without
  // signs and compared with W. Both follow the weights within three clocks.
  logic [8:0]  pair_weight [PAIRS];
  logic [9:0]  quad_weight [PAIRS / 2];
  logic [11:0] total_weight;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int pair = 0; pair < PAIRS; pair++)
        pair_weight[pair] <= '0;
      for (int quad = 0; quad < PAIRS / 2; quad++)
        quad_weight[quad] <= '0;
      total_weight <= '0;
    end else begin
      for (int pair = 0; pair < PAIRS; pair++)
        pair_weight[pair] <= 9'(weight[2 * pair]) + 9'(weight[2 * pair + 1]);
      for (int quad = 0; quad < PAIRS / 2; quad++)
        quad_weight[quad] <= 10'(pair_weight[2 * quad]) + 10'(pair_weight[2 * quad + 1]);
      total_weight <= (12'(quad_weight[0]) + 12'(quad_weight[1])) + (12'(quad_weight[2]) + 12'(quad_weight[3]));
    end

  // PATTERN MATCH AND PAIR PARTS
  // A pair's part of S is 0, either weight or the pair's sum, chosen by its two decided bits. The
  // tail's filter starts at d[n-3], not d[n-2]. The channel's h2 still sits on the main lobe, above
  // the RC pulse's exponential, and a vote that weighs d[n-2] settles near the least-squares code,
  // past the widest eye. The widest eye cancels h3 onwards and leaves the rest of h2.
  logic [7:0] matched;
  logic [8:0] pair_part [8][PAIRS];

  always_comb
    for (int slot = 0; slot < 8; slot++) begin
      logic now_bit, last_bit, first_bit, second_bit;
      now_bit = history[64 + 8 * slot + 7];
      last_bit = history[64 + 8 * slot + 6];
      case (dwell_class)
        CLASS11: matched[slot] = now_bit & last_bit;
        CLASS10: matched[slot] = now_bit & !last_bit;
        default: matched[slot] = !now_bit & !last_bit;
      endcase
      for (int pair = 0; pair < PAIRS; pair++) begin
        first_bit = history[64 + 8 * slot + 4 - 2 * pair];
        second_bit = history[64 + 8 * slot + 3 - 2 * pair];
        case ({first_bit, second_bit})
          2'b11: pair_part[slot][pair] = pair_weight[pair];
          2'b10: pair_part[slot][pair] = 9'(weight[2 * pair]);
          2'b01: pair_part[slot][pair] = 9'(weight[2 * pair + 1]);
          default: pair_part[slot][pair] = '0;
        endcase
      end
    end

  // SUM STAGES
  // One level of the adder tree a clock. The match and error bits go along with the word.
  logic [9:0]  quad_sum [8][4];
  logic [10:0] half_sum [8][2];
  logic [11:0] ones_weight [8];
  logic [7:0]  matched_quad, matched_half, matched_ones;
  logic [7:0]  err_quad, err_half, err_ones, err_slot;
  logic [7:0]  level_up, level_down, tail_up, tail_down;  // each slot's votes
  logic [7:0]  positive, balanced;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int slot = 0; slot < 8; slot++) begin
        for (int quad = 0; quad < 4; quad++)
          quad_sum[slot][quad] <= '0;
        half_sum[slot][0] <= '0;
        half_sum[slot][1] <= '0;
        ones_weight[slot] <= '0;
      end
      matched_quad <= '0;
      matched_half <= '0;
      matched_ones <= '0;
      err_quad <= '0;
      err_half <= '0;
      err_ones <= '0;
      err_slot <= '0;
      level_up <= '0;
      level_down <= '0;
      tail_up <= '0;
      tail_down <= '0;
    end else begin
      for (int slot = 0; slot < 8; slot++) begin
        for (int quad = 0; quad < 4; quad++)
          quad_sum[slot][quad] <= 10'(pair_part[slot][2 * quad]) + 10'(pair_part[slot][2 * quad + 1]);
        half_sum[slot][0] <= 11'(quad_sum[slot][0]) + 11'(quad_sum[slot][1]);
        half_sum[slot][1] <= 11'(quad_sum[slot][2]) + 11'(quad_sum[slot][3]);
        ones_weight[slot] <= 12'(half_sum[slot][0]) + 12'(half_sum[slot][1]);
      end
      matched_quad <= matched;
      matched_half <= matched_quad;
      matched_ones <= matched_half;
      err_quad <= err_held;
      err_half <= err_quad;
      err_ones <= err_half;
      err_slot <= err_ones;
      level_up <= matched_ones & err_ones;
      level_down <= matched_ones & ~err_ones;
      tail_up <= matched_ones & ~balanced & ~(err_ones ^ positive);
      tail_down <= matched_ones & ~balanced & (err_ones ^ positive);
    end

  // VOTES
  // A matched error bit votes up on its level when it is one, and on the tail when it agrees with
  // the filtered data's sign. A filtered sum of zero gives no tail vote. Each half of the word's
  // slots is counted a clock before the two are added.
  logic signed [3:0] level_half [2];
  logic signed [3:0] tail_half [2];
  logic [7:0]        err_half_vote;

  always_comb
    for (int slot = 0; slot < 8; slot++) begin
      positive[slot] = {ones_weight[slot], 1'b0} > {1'b0, total_weight};
      balanced[slot] = {ones_weight[slot], 1'b0} == {1'b0, total_weight};
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      level_half[0] <= '0;
      level_half[1] <= '0;
      tail_half[0] <= '0;
      tail_half[1] <= '0;
      err_half_vote <= '0;
      level_vote <= '0;
      tail_vote <= '0;
      voted_err <= '0;
    end else begin
      for (int half = 0; half < 2; half++) begin
        level_half[half] <= $signed(4'($countones(level_up[4 * half +: 4])))
                          - $signed(4'($countones(level_down[4 * half +: 4])));
        tail_half[half] <= $signed(4'($countones(tail_up[4 * half +: 4])))
                         - $signed(4'($countones(tail_down[4 * half +: 4])));
      end
      err_half_vote <= err_slot;
      level_vote <= 5'(level_half[0]) + 5'(level_half[1]);
      tail_vote <= 5'(tail_half[0]) + 5'(tail_half[1]);
      voted_err <= err_half_vote;
    end

endmodule
