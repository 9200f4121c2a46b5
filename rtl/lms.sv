// Sign-sign LMS on pattern-filtered error levels, the first tap and the tail amplitude.
`timescale 1ns / 1ps
module lms (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              data,          // the sequencer is in data
  input  logic [63:0]       ordered,       // the word in time order
  input  logic [7:0]        err,
  input  logic [7:0]        dwell_settle,
  input  logic [7:0]        dwell_words,
  input  logic [7:0]        tail_decay,    // per UI, in 1/256
  output logic [5:0]        dlev,
  output logic [5:0]        h1,
  output logic [5:0]        tail,
  output logic [8:0]        level11,       // eighths of a dlev code
  output logic [8:0]        level10,
  output logic [8:0]        level00,
  output logic signed [3:0] error_trim,    // fine part of the level, added to the error sampler's trim
  output logic signed [9:0] offset_adjust, // trim codes added to every data sampler
  output logic [1:0]        dwell_class,
  output logic              dwell_done,
  output logic              railed
);

  localparam logic [1:0] CLASS11 = 2'd0, CLASS10 = 2'd1, CLASS00 = 2'd2;

  // Each level is kept in eighths of a dlev code. Its top six bits drive dlev and the fine part
  // moves the error sampler's trim, whose step is a quarter of dlev's, so the error threshold
  // resolves 1.5 mV and not the 6 mV of the dlev DAC. Levels step a whole dlev code for the first
  // COARSE_DWELLS dwells after reset to reach their range quickly, and an eighth after that.
  localparam logic [8:0] LEVEL_ZERO = 9'd260;  // dlev 32 with the error trim as calibrated
  localparam logic [7:0] COARSE_DWELLS = 8'd144;

  // DWELLS
  // A dwell's first counted word is the one the word register takes DWELL_SETTLE clocks after dlev
  // changes. The dlev output and the vote stage each add a clock, and at the start of training the
  // codes leave their calibration values one clock later still.
  // Two of the eight slots of a word vote on the levels, so a dwell counts four times DWELL_WORDS
  // words and sees as many votes as all eight slots give over DWELL_WORDS words.
  logic [8:0] waiting;
  logic [9:0] remaining;
  logic [9:0] counted_words;
  logic       counting;
  logic       last_word;

  assign counted_words = (dwell_words == 8'd0) ? 10'd4 : {dwell_words, 2'b00};
  assign counting = run && waiting == 9'd0;
  assign last_word = counting && remaining == 10'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dwell_class <= CLASS11;
      waiting <= '0;
      remaining <= '0;
    end else if (!run) begin
      waiting <= {1'b0, dwell_settle} + 9'd3;
      remaining <= counted_words;
    end else if (waiting != 9'd0)
      waiting <= waiting - 9'd1;
    else if (!last_word)
      remaining <= remaining - 10'd1;
    else begin
      dwell_class <= (dwell_class == CLASS00) ? CLASS11 : dwell_class + 2'd1;
      waiting <= {1'b0, dwell_settle} + 9'd2;
      remaining <= counted_words;
    end

  // INPUT STAGE
  // Slots 0 and 4 vote on the levels and slot 0 on the tail. Slot 0 keeps d[n] and d[n-1] of its
  // error bit's data bit and the filter's taps d[n-3] .. d[n-18], which reach 11 bits into the
  // word before. Slot 4 keeps d[n] and d[n-1].
  logic [18:0] window0;           // d[n] in bit 18, d[n-3] in bit 15
  logic [1:0]  window4;
  logic [10:0] word_end;          // the last 11 bits of the word before
  logic [1:0]  err_held;          // err[0], err[4]

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window0 <= '0;
      window4 <= '0;
      word_end <= '0;
      err_held <= '0;
    end else if (run) begin
      window0 <= {ordered[7:0], word_end};
      word_end <= ordered[63:53];
      window4 <= ordered[39:38];
      err_held <= {err[4], err[0]};
    end

  // FILTER WEIGHTS
  // The tail's filter weighs d[n-3-j] by TAIL_DECAY^j, with weight[0] 255 and each weight the one
  // before times tail_decay/256, rounded. Taps are taken in pairs, and a pair's part of the sum is
  // plus or minus the pair's sum or difference of weights, so only those are kept. They are
  // computed after reset and after every change of tail_decay, one multiplier bit a clock from the
  // lowest, with the product shifted right and a one added at bit 7 to round. A ninth clock stores
  // each weight.
  logic [7:0][8:0] pair_sum;
  logic [7:0][7:0] pair_difference;
  logic [7:0]  decay_used;
  logic        computing;
  logic        weights_ready;
  logic [3:0]  weight_tap;      // tap whose weight is being computed
  logic [3:0]  multiplier_bit;
  logic [7:0]  multiplier;
  logic [8:0]  product;         // its top bits, 8 to 16 once every bit is in
  logic [9:0]  product_next;
  logic [7:0]  weight_before;

  assign product_next = {1'b0, product} + {2'd0, multiplier[0] ? weight_before : 8'd0}
                      + {9'd0, multiplier_bit == 4'd7};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pair_sum <= '0;
      pair_difference <= '0;
      decay_used <= '0;
      computing <= 1'b0;
      weights_ready <= 1'b0;
      weight_tap <= '0;
      multiplier_bit <= '0;
      multiplier <= '0;
      product <= '0;
      weight_before <= '0;
    end else if (!computing && (!weights_ready || decay_used != tail_decay)) begin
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
        if (weight_tap[0]) begin
          pair_sum <= {{1'b0, weight_before} + product, pair_sum[7:1]};
          pair_difference <= {weight_before - product[7:0], pair_difference[7:1]};
        end
        weight_before <= product[7:0];
        multiplier_bit <= '0;
        multiplier <= decay_used;
        product <= '0;
        weight_tap <= weight_tap + 4'd1;
        if (weight_tap == 4'd15)
          computing <= 1'b0;
      end
    end

  // FILTERED DECIDED DATA
  // The tail's filter starts at d[n-3], not d[n-2]. The channel's h2 still sits on the main lobe,
  // above the RC pulse's exponential, and a vote that weighs d[n-2] settles near the least-squares
  // code, past the widest eye. The widest eye cancels h3 onwards and leaves the rest of h2.
  // A negative part is added inverted, and its one is added with the others as a count.
  logic [15:0]        taps;
  logic [8:0]         magnitude;
  logic [2:0]         negatives;
  logic signed [12:0] filter_half [2];

  assign taps = window0[15:0];

  always_comb
    for (int half = 0; half < 2; half++) begin
      filter_half[half] = '0;
      negatives = '0;
      for (int pair = 4 * half; pair < 4 * half + 4; pair++) begin
        magnitude = (taps[15 - 2 * pair] == taps[14 - 2 * pair]) ? pair_sum[pair]
                   : {1'b0, pair_difference[pair]};
        filter_half[half] = filter_half[half] + ({13{!taps[15 - 2 * pair]}} ^ {4'd0, magnitude});
        negatives = negatives + {2'd0, !taps[15 - 2 * pair]};
      end
      filter_half[half] = filter_half[half] + {10'd0, negatives};
    end

  // PATTERN MATCH
  logic [1:0] matched;

  always_comb
    case (dwell_class)
      CLASS11: matched = {window4[1] & window4[0], window0[18] & window0[17]};
      CLASS10: matched = {window4[1] & !window4[0], window0[18] & !window0[17]};
      default: matched = {!window4[1] & !window4[0], !window0[18] & !window0[17]};
    endcase

  // SUM STAGE
  // The filter's two halves are added a clock after they are formed, because the whole sum took more
  // than the word clock at slow. Everything that goes with the word is held with them.
  logic signed [12:0] half_sum [2];
  logic [1:0]         matched_b, err_b;
  logic               count_b, last_b;
  logic [1:0]         class_b;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      half_sum[0] <= '0;
      half_sum[1] <= '0;
      matched_b <= '0;
      err_b <= '0;
      count_b <= 1'b0;
      last_b <= 1'b0;
      class_b <= CLASS11;
    end else begin
      half_sum[0] <= filter_half[0];
      half_sum[1] <= filter_half[1];
      matched_b <= matched;
      err_b <= err_held;
      count_b <= counting;
      last_b <= last_word;
      class_b <= dwell_class;
    end

  // VOTE STAGE
  logic signed [12:0] filtered;
  logic [1:0]         matched_c, err_c;
  logic               count_c, last_c;
  logic [1:0]         class_c;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      filtered <= '0;
      matched_c <= '0;
      err_c <= '0;
      count_c <= 1'b0;
      last_c <= 1'b0;
      class_c <= CLASS11;
    end else begin
      filtered <= half_sum[0] + half_sum[1];
      matched_c <= matched_b;
      err_c <= err_b;
      count_c <= count_b;
      last_c <= last_b;
      class_c <= class_b;
    end

  // VOTES AND SUMS
  // A matched error bit votes up on its level when it is one. It votes up on the tail when its sign
  // agrees with the filter's sign, because tail subtracts more of the filtered data as it rises.
  logic signed [1:0]  level_vote0, level_vote4, tail_vote;
  logic signed [11:0] level_sum;
  logic signed [13:0] tail_sum;
  logic               evaluate;
  logic [1:0]         class_d;

  always_comb begin
    level_vote0 = matched_c[0] ? (err_c[0] ? 2'sd1 : -2'sd1) : 2'sd0;
    level_vote4 = matched_c[1] ? (err_c[1] ? 2'sd1 : -2'sd1) : 2'sd0;
    tail_vote = '0;
    if (matched_c[0] && filtered != 13'sd0)
      tail_vote = (err_c[0] == !filtered[12]) ? 2'sd1 : -2'sd1;
  end

  // LEVEL AND TAIL STEPS
  // The tail takes its votes over two rounds of the three classes, as many as all eight slots
  // give in one round, and moves only when they lean one way by 6 or more. Near its best code a
  // tail step changes each sample by a fraction of the noise, and a bare sign of one dwell walks it
  // several codes. When training ends the tail is set to its average over the last rounds, so it
  // does not stay wherever its dither happened to leave it.
  logic [2:0][8:0] level;
  logic [8:0]  level_now;
  logic [8:0]  level_shown;   // the level of the dwell under way
  logic [8:0]  level_moved;
  logic        coarse;
  logic        level_up, level_down, level_end;
  logic [7:0]  dwells_seen;
  logic        averaging;
  logic        tail_up, tail_down;
  logic        second_round;
  logic [9:0]  tail_average;  // four fraction bits
  logic [5:0]  tail_rounded;
  logic signed [11:0] tail_gap;

  assign coarse = dwells_seen < COARSE_DWELLS;
  assign level_now = level[class_d];
  assign level_up = !level_sum[11] && level_sum != 12'sd0;
  assign level_down = level_sum[11];
  assign level_end = level_up ? (coarse ? &level_now[8:3] : &level_now)
                              : (coarse ? level_now[8:3] == 6'd0 : level_now == 9'd0);
  assign level_moved = level_now + (level_up ? (coarse ? 9'd8 : 9'd1) : (coarse ? 9'h1F8 : 9'h1FF));
  // tail_sum at 6 or more, and at -6 or less
  assign tail_up = !tail_sum[13] && (|tail_sum[12:3] || &tail_sum[2:1]);
  assign tail_down = tail_sum[13] && (!(&tail_sum[12:3]) || (!tail_sum[2] && !(&tail_sum[1:0])));
  assign tail_rounded = 6'((tail_average + 10'd8) >> 4);
  assign tail_gap = $signed({2'd0, tail, 4'd0}) - $signed({2'd0, tail_average});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      level_sum <= '0;
      tail_sum <= '0;
      evaluate <= 1'b0;
      class_d <= CLASS11;
      level <= {3{LEVEL_ZERO}};
      dwells_seen <= '0;
      averaging <= 1'b0;
      tail <= '0;
      tail_average <= '0;
      second_round <= 1'b0;
      railed <= 1'b0;
    end else if (!run) begin
      level_sum <= '0;
      tail_sum <= '0;
      evaluate <= 1'b0;
      averaging <= 1'b0;
      // The tail takes its average on the way to data only, so it holds through an idle in
      // training.
      if (data)
        tail <= tail_rounded;
    end else begin
      evaluate <= last_c;
      class_d <= class_c;
      averaging <= evaluate;
      if (count_c) begin
        level_sum <= level_sum + 12'(level_vote0) + 12'(level_vote4);
        tail_sum <= tail_sum + 14'(tail_vote);
      end

      // end of dwell: the class's level steps unless it is at an end of its range, the tail steps
      // every second round
      if (evaluate) begin
        level_sum <= '0;
        if (level_up || level_down) begin
          if (level_end)
            railed <= 1'b1;
          else
            level[class_d] <= level_moved;
        end
        if (dwells_seen != 8'hFF)
          dwells_seen <= dwells_seen + 8'd1;
        if (class_d == CLASS00) begin
          tail_average <= 10'($signed({2'd0, tail_average}) + (tail_gap >>> 4));
          second_round <= !second_round;
          if (second_round) begin
            tail_sum <= '0;
            if (tail_up && tail != 6'd63)
              tail <= tail + 6'd1;
            else if (tail_down && tail != 6'd0)
              tail <= tail - 6'd1;
          end
        end
      end
    end

  // CODES
  // The offset calibration ran with h1 and dlev at 32, so LEVEL_ZERO is zero volts. One eighth
  // of a dlev code is half a trim LSB, and a quarter of an h1 LSB. Sign-sign steps leave each level
  // dithering, so h1 and the common offset follow the levels through a first-order average over
  // 16 dwells. The averages move on the clock that reports the dwell done, so every code of a dwell
  // is final when the sequencer acts on it.
  assign level11 = level[CLASS11];
  assign level10 = level[CLASS10];
  assign level00 = level[CLASS00];
  assign level_shown = level[dwell_class];
  assign dlev = level_shown[8:3];
  assign error_trim = ($signed({1'b0, level_shown[2:0]}) - 4'sd4) >>> 1;

  logic signed [13:0] first_tap;  // L11 - L10 in eighths of a dlev code, two fraction bits
  logic signed [13:0] common;     // L11 + L00 in eighths of a dlev code, two fraction bits
  logic signed [13:0] first_tap_target, common_target;
  logic               settled;    // the dwell's level step has reached the targets
  logic signed [10:0] first_tap_code;
  logic signed [9:0]  common_rounded;

  // The targets are registered, and the averages take them a clock later, because the sum, the
  // difference and the average in one clock took more than the word clock at slow.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first_tap_target <= '0;
      common_target <= '0;
      settled <= 1'b0;
      first_tap <= '0;
      common <= '0;
      dwell_done <= 1'b0;
    end else begin
      first_tap_target <= ($signed({5'd0, level11}) - $signed({5'd0, level10})) <<< 2;
      common_target <= ($signed({5'd0, level11}) + $signed({5'd0, level00}) - 14'sd520) <<< 2;
      settled <= averaging && run;
      dwell_done <= settled && run;
      if (settled && run) begin
        first_tap <= first_tap + ((first_tap_target - first_tap) >>> 4);
        common <= common + ((common_target - common) >>> 4);
      end
    end

  // h1 = (L11 - L10)/2 is (L11 - L10)/8 h1 codes, and (L11 + L00)/2 is (L11 + L00)/4 trim codes
  assign first_tap_code = 11'sd32 + 11'((first_tap + 14'sd16) >>> 5);
  assign common_rounded = 10'((common + 14'sd8) >>> 4);
  assign h1 = first_tap_code < 0 ? 6'd0 : (first_tap_code > 11'sd63 ? 6'd63 : first_tap_code[5:0]);
  assign offset_adjust = common_rounded;

endmodule
