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


  // Each level is kept in eighths of a dlev code. Its top six bits drive dlev and the fine part
  // moves the error sampler's trim, whose step is half of dlev's, so the error threshold
  // resolves 3 mV and not the 6 mV of the dlev DAC. Levels step a whole dlev code for the first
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

  // VOTES
  // The votes of a word reach the dwell logic VOTE_DEPTH clocks after the word register, so every
  // dwell waits that much longer before it counts.
  logic signed [4:0] level_vote;
  logic signed [4:0] tail_vote;
  logic [7:0]        voted_err;

  lms_vote voting (.clk, .rst_n, .history, .err_held, .dwell_class, .tail_decay, .level_vote, .tail_vote,
                   .voted_err);

  // DWELLS
  logic [8:0]         waiting;   // DWELL_SETTLE plus the clocks of the dlev output, the word register and the votes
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
  logic               evaluate;      // the ended dwell's level steps
  class_t             ended_class;
  logic               stepped;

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
      evaluate <= 1'b0;
      ended_class <= CLASS11;
      stepped <= 1'b0;
      dwell_done <= 1'b0;
      railed <= 1'b0;
    end else begin
      evaluate <= 1'b0;
      stepped <= evaluate;
      dwell_done <= stepped;
      if (!run && data)
        tail <= tail_rounded;
      if (!run) begin
        waiting <= {1'b0, dwell_settle} + 9'd3 + 9'(igura_pkg::VOTE_DEPTH);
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
        // end of dwell: the tail steps once a round, the class's level on the next clock
        if (dwell_class == CLASS00) begin
          tail_average <= 10'($signed({2'd0, tail_average}) + (tail_gap >>> 4));
          if (tail_total >= TAIL_MARGIN && tail != 6'd63)
            tail <= tail + 6'd1;
          else if (tail_total <= -TAIL_MARGIN && tail != 6'd0)
            tail <= tail - 6'd1;
        end
        dwell_class <= (dwell_class == CLASS00) ? CLASS11 : class_t'(dwell_class + 2'd1);
        waiting <= {1'b0, dwell_settle} + 9'd2 + 9'(igura_pkg::VOTE_DEPTH);
        remaining <= words;
        level_sum <= level_total;
        tail_sum <= (dwell_class == CLASS00) ? '0 : tail_total;
        evaluate <= 1'b1;
        ended_class <= class_t'(dwell_class);
      end

      // LEVEL STEP
      // A clock after the dwell's last vote, since the sum, its sign and the step took more than a
      // word clock at slow. The class shown has moved on, so dlev and the error trim are unchanged.
      if (evaluate) begin
        if (level_sum > 0) begin
          if (level[ended_class] > 9'd511 - level_step)
            railed <= 1'b1;
          else
            level[ended_class] <= level[ended_class] + level_step;
        end else if (level_sum < 0) begin
          if (level[ended_class] < level_step)
            railed <= 1'b1;
          else
            level[ended_class] <= level[ended_class] - level_step;
        end
        if (dwells_seen != 8'hFF)
          dwells_seen <= dwells_seen + 8'd1;
        level_sum <= '0;
      end
    end

  // CODES
  // The offset calibration ran with h1 and dlev at 32, so LEVEL_ZERO is zero volts. One eighth
  // of a dlev code is a quarter of a trim LSB and of an h1 LSB. Sign-sign steps leave each level
  // dithering, so h1 and the common offset follow the levels through a first-order average over
  // 16 dwells. The targets are registered, and the averages step a clock after them on the clock
  // that reports the dwell done, because the difference and the average in one clock took more than
  // the word clock at slow.
  assign level11 = level[CLASS11];
  assign level10 = level[CLASS10];
  assign level00 = level[CLASS00];
  assign dlev = level[dwell_class][8:3];
  // fine part less 4, in trim steps of four eighths, rounded to the nearest step
  assign error_trim = ($signed({1'b0, level[dwell_class][2:0]}) - 4'sd2) >>> 2;

  logic signed [13:0] step11, step10, step00;
  logic signed [13:0] first_tap_target, common_target;
  logic signed [13:0] first_tap;  // L11 - L10 in eighths of a dlev code, two fraction bits
  logic signed [13:0] common;     // L11 + L00 in eighths of a dlev code, two fraction bits
  logic signed [10:0] first_tap_rounded;
  logic signed [9:0]  common_rounded;

  assign step11 = $signed({5'd0, level11}) - $signed({5'd0, LEVEL_ZERO});
  assign step10 = $signed({5'd0, level10}) - $signed({5'd0, LEVEL_ZERO});
  assign step00 = $signed({5'd0, level00}) - $signed({5'd0, LEVEL_ZERO});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first_tap_target <= '0;
      common_target <= '0;
      first_tap <= '0;
      common <= '0;
    end else begin
      first_tap_target <= (step11 - step10) <<< 2;
      common_target <= (step11 + step00) <<< 2;
      if (dwell_done) begin
        first_tap <= first_tap + ((first_tap_target - first_tap) >>> 4);
        common <= common + ((common_target - common) >>> 4);
      end
    end

  // h1 = (L11 - L10)/2 is (L11 - L10)/8 h1 codes, and (L11 + L00)/2 is (L11 + L00)/8 trim codes
  assign first_tap_rounded = 11'((first_tap + 14'sd16) >>> 5);
  assign common_rounded = 10'((common + 14'sd16) >>> 5);
  assign h1 = igura_pkg::clamp_code(11'sd32 + first_tap_rounded);
  assign offset_adjust = common_rounded;

endmodule
