// Sign-sign LMS on pattern-filtered error levels, the first tap and the tail amplitude.
`timescale 1ns / 1ps
module lms (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              run,
  input  logic              data,          // the sequencer is in DATA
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


  localparam int TAPS = 16;  // decided bits d[n-3] .. d[n-18] in the filtered data

  // Each level is kept in eighths of a dlev code. Its top six bits drive dlev and the fine part
  // moves the error sampler's trim, whose step is a quarter of dlev's, so the error threshold
  // resolves 1.5 mV and not the 6 mV of the dlev DAC. Levels step a whole dlev code for the first
  // COARSE_DWELLS dwells after reset to reach their range quickly, and an eighth after that.
  localparam logic [8:0] LEVEL_ZERO = 9'd260;  // dlev 32 with the error trim as calibrated
  localparam int COARSE_DWELLS = 144;

  // The tail takes its votes over a whole round of the three classes and moves only when they lean
  // one way by this many. Near its best code a tail step changes each sample by a fraction of the
  // noise, and a bare sign of one dwell walks it several codes.
  localparam logic signed [11:0] TAIL_MARGIN = 12'sd6;

  // In DATA the tail is set to its average over the last rounds, so it does not stay wherever its
  // dither happened to leave it. An idle during training leaves it where it was.
  logic [9:0]         tail_average;  // four fraction bits
  logic [5:0]         tail_rounded;
  logic signed [11:0] tail_gap;

  assign tail_rounded = 6'((tail_average + 10'd8) >> 4);
  assign tail_gap = $signed({2'd0, tail, 4'd0}) - $signed({2'd0, tail_average});

  typedef enum logic [1:0] {CLASS11 = 2'd0, CLASS10 = 2'd1, CLASS00 = 2'd2} class_t;

  // INPUT STAGE
  logic [127:0] history;  // previous word in [63:0], this word in [127:64], time order
  logic [7:0]   err_held;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history <= '0;
      err_held <= '0;
    end else if (run) begin
      history <= {ordered, history[127:64]};
      err_held <= err;
    end

  // FILTER WEIGHTS
  // Computed one weight a clock after reset and after every change of tail_decay, so no multiplier
  // chain sits in a timed path.
  logic [7:0] weight [TAPS];
  logic [7:0] decay_used;
  logic [4:0] weight_index;
  logic       weights_ready;
  logic [7:0] next_weight;

  assign next_weight = 8'((16'(weight[weight_index[3:0] - 4'd1]) * 16'(tail_decay) + 16'd128) >> 8);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int tap = 0; tap < TAPS; tap++)
        weight[tap] <= '0;
      decay_used <= '0;
      weight_index <= '0;
      weights_ready <= 1'b0;
    end else if (!weights_ready || decay_used != tail_decay) begin
      weight[0] <= 8'd255;
      decay_used <= tail_decay;
      weight_index <= 5'd1;
      weights_ready <= 1'b1;
    end else if (weight_index != 5'(TAPS)) begin
      weight[weight_index[3:0]] <= next_weight;
      weight_index <= weight_index + 5'd1;
    end

  // FILTERED DECIDED DATA AND VOTES
  // One block for all slots, so the simulator runs it once a clock. The tail's filter starts at
  // d[n-3], not d[n-2]. The channel's h2 still sits on the main lobe, above the RC pulse's
  // exponential, and a vote that weighs d[n-2] settles near the least-squares code, past the
  // widest eye. The widest eye cancels h3 onwards and leaves the rest of h2.
  logic signed [4:0] level_vote;
  logic signed [4:0] tail_vote;

  always_comb begin
    level_vote = '0;
    tail_vote = '0;
    for (int slot = 0; slot < 8; slot++) begin
      logic               now_bit, last_bit, matched;
      logic signed [13:0] filtered;
      now_bit = history[64 + 8 * slot + 7];
      last_bit = history[64 + 8 * slot + 6];
      case (dwell_class)
        CLASS11: matched = now_bit & last_bit;
        CLASS10: matched = now_bit & !last_bit;
        default: matched = !now_bit & !last_bit;
      endcase
      filtered = '0;
      if (matched) begin
        for (int tap = 0; tap < TAPS; tap++)
          if (history[64 + 8 * slot + 4 - tap])
            filtered = filtered + 14'(weight[tap]);
          else
            filtered = filtered - 14'(weight[tap]);
        level_vote = err_held[slot] ? level_vote + 5'sd1 : level_vote - 5'sd1;
        if (filtered != 0)
          tail_vote = (err_held[slot] == (filtered > 0)) ? tail_vote + 5'sd1 : tail_vote - 5'sd1;
      end
    end
  end

  // DWELLS
  logic [8:0]         waiting;   // DWELL_SETTLE plus the clocks of the dlev output and the word register
  logic [7:0]         remaining;
  logic signed [11:0] level_sum;
  logic signed [11:0] tail_sum;
  logic signed [11:0] level_total;
  logic signed [11:0] tail_total;
  logic [8:0]         level [3];
  logic [8:0]         level_step;
  logic [7:0]         dwells_seen;
  logic [7:0]         words;
  logic               counting;      // this word's votes count

  assign level_step = (dwells_seen < 8'(COARSE_DWELLS)) ? 9'd8 : 9'd1;

  assign words = (dwell_words == 0) ? 8'd1 : dwell_words;
  assign counting = run && waiting == 0;
  assign level_total = level_sum + 12'(level_vote);
  assign tail_total = tail_sum + 12'(tail_vote);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      dwell_class <= CLASS11;
      waiting <= '0;
      remaining <= '0;
      level_sum <= '0;
      tail_sum <= '0;
      for (int index = 0; index < 3; index++)
        level[index] <= LEVEL_ZERO;
      dwells_seen <= '0;
      tail <= '0;
      tail_average <= '0;
      dwell_done <= 1'b0;
      railed <= 1'b0;
    end else begin
      dwell_done <= 1'b0;
      if (!run && data)
        tail <= tail_rounded;
      if (!run) begin
        waiting <= {1'b0, dwell_settle} + 9'd3;
        remaining <= words;
        level_sum <= '0;
        tail_sum <= '0;
      end else if (!counting)
        waiting <= waiting - 9'd1;
      else if (remaining != 1) begin
        remaining <= remaining - 8'd1;
        level_sum <= level_total;
        tail_sum <= tail_total;
      end else begin
        // end of dwell: the class's level steps, the tail steps once a round
        if (level_total > 0) begin
          if (level[dwell_class] > 9'd511 - level_step)
            railed <= 1'b1;
          else
            level[dwell_class] <= level[dwell_class] + level_step;
        end else if (level_total < 0) begin
          if (level[dwell_class] < level_step)
            railed <= 1'b1;
          else
            level[dwell_class] <= level[dwell_class] - level_step;
        end
        if (dwells_seen != 8'hFF)
          dwells_seen <= dwells_seen + 8'd1;
        if (dwell_class == CLASS00) begin
          tail_average <= 10'($signed({2'd0, tail_average}) + (tail_gap >>> 4));
          if (tail_total >= TAIL_MARGIN && tail != 6'd63)
            tail <= tail + 6'd1;
          else if (tail_total <= -TAIL_MARGIN && tail != 6'd0)
            tail <= tail - 6'd1;
        end
        dwell_class <= (dwell_class == CLASS00) ? CLASS11 : class_t'(dwell_class + 2'd1);
        waiting <= {1'b0, dwell_settle} + 9'd2;
        remaining <= words;
        level_sum <= '0;
        tail_sum <= (dwell_class == CLASS00) ? '0 : tail_total;
        dwell_done <= 1'b1;
      end
    end

  // CODES
  // The offset calibration ran with h1 and dlev at 32, so LEVEL_ZERO is zero volts. One eighth
  // of a dlev code is half a trim LSB, and a quarter of an h1 LSB. Sign-sign steps leave each level
  // dithering, so h1 and the common offset follow the levels through a first-order average over
  // 16 dwells.
  assign level11 = level[CLASS11];
  assign level10 = level[CLASS10];
  assign level00 = level[CLASS00];
  assign dlev = level[dwell_class][8:3];
  assign error_trim = ($signed({1'b0, level[dwell_class][2:0]}) - 4'sd4) >>> 1;

  logic signed [13:0] step11, step10, step00;
  logic signed [13:0] first_tap;  // L11 - L10 in eighths of a dlev code, two fraction bits
  logic signed [13:0] common;     // L11 + L00 in eighths of a dlev code, two fraction bits
  logic signed [10:0] first_tap_rounded;
  logic signed [9:0]  common_rounded;

  assign step11 = $signed({5'd0, level11}) - $signed({5'd0, LEVEL_ZERO});
  assign step10 = $signed({5'd0, level10}) - $signed({5'd0, LEVEL_ZERO});
  assign step00 = $signed({5'd0, level00}) - $signed({5'd0, LEVEL_ZERO});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first_tap <= '0;
      common <= '0;
    end else if (dwell_done) begin
      first_tap <= first_tap + ((((step11 - step10) <<< 2) - first_tap) >>> 4);
      common <= common + ((((step11 + step00) <<< 2) - common) >>> 4);
    end

  // h1 = (L11 - L10)/2 is (L11 - L10)/8 h1 codes, and (L11 + L00)/2 is (L11 + L00)/4 trim codes
  assign first_tap_rounded = 11'((first_tap + 14'sd16) >>> 5);
  assign common_rounded = 10'((common + 14'sd8) >>> 4);
  assign h1 = igura_pkg::clamp_code(11'sd32 + first_tap_rounded);
  assign offset_adjust = common_rounded;

endmodule
