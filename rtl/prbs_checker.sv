// Self-synchronising PRBS checker on 128 bits at a time, bit 0 the earliest.
`timescale 1ns / 1ps
module prbs_checker #(
  parameter int LENGTH = 7,  // b[n] = b[n - LENGTH] ^ b[n - TAP]
  parameter int TAP = 6
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,    // a new word, at most every second clock
  input  logic         unlock,    // drops the lock, so the checker acquires again
  input  logic [127:0] data,
  input  logic         clear,
  output logic [15:0]  errors,
  output logic         locked
);

  localparam int LOCK_WORDS = 2;    // error-free words before lock
  localparam int UNLOCK_WORDS = 4;  // consecutive bad words before lock is dropped
  localparam int BAD_BITS = 32;     // more mismatches than this make a word bad
  localparam int GROUP = 8;         // bits counted together in the first clock, GROUPS a multiple of 4
  localparam int GROUPS = 128 / GROUP;
  localparam int GROUP_BITS = $clog2(GROUP) + 1;

  // Seed bits that make up each bit of a word: b[n] for n < LENGTH is seed bit n, and every later
  // bit is the XOR of two earlier ones.
  function automatic logic [LENGTH-1:0] seed_mask(input int position);
    logic [LENGTH+127:0][LENGTH-1:0] masks;
    for (int n = 0; n < LENGTH + 128; n++)
      masks[n] = (n < LENGTH) ? {{(LENGTH-1){1'b0}}, 1'b1} << n : masks[n-LENGTH] ^ masks[n-TAP];
    seed_mask = masks[LENGTH + position];
  endfunction

  logic [127:0]        expected;     // prediction of the next word
  logic [LENGTH-1:0]   received_tail;
  logic                running;      // the next word is predicted from the own sequence
  logic [LENGTH-1:0]   seed;
  logic [127:0]        predicted;
  logic [LENGTH+127:0] received;
  logic [127:0]        broken;       // bits that break the recurrence on the received bits
  logic [127:0]        wrong;
  logic [GROUPS-1:0][GROUP_BITS-1:0] group_count;
  logic [2:0]          unlock_late;  // unlock, delayed with the words
  logic [1:0]          good_words;
  logic [2:0]          bad_words;
  logic                counted;
  logic                counted_kept;  // not cleared since
  logic [GROUPS-1:0][GROUP_BITS-1:0] group_wrong;
  logic [GROUPS-1:0]   group_broken;
  logic                word_clean;     // no bit of the word counted breaks the recurrence
  logic                counted_clean;
  logic                counted_tail_zero;

  // A word is judged three clocks after it is taken. Its mismatches with the prediction are counted
  // in groups in the first clock and summed in the next two, and the lock changes in the third, with
  // unlock delayed by the same three clocks. The count follows a clock later.
  //
  // The prediction of each word is loaded as the word before it is taken, so the lock that selects
  // it can't wait for the count. An unlocked word is judged on the received bits alone, and a lock
  // is won only on a word without a mismatch, so the lock held or won on the word before is all the
  // selection needs. A lock dropped on the word before is missed, and the next word is predicted
  // from the own sequence. That word can't win the lock back, so its prediction is never used.

  // PREDICTION
  assign running = unlock_late == '0
                   && (locked || (counted_clean && !counted_tail_zero && good_words == 2'(LOCK_WORDS - 1)));
  assign seed = running ? expected[127 -: LENGTH] : data[127 -: LENGTH];

  for (genvar position = 0; position < 128; position++) begin : prediction
    localparam logic [LENGTH-1:0] MASK = seed_mask(position);
    assign predicted[position] = ^(seed & MASK);
  end

  // COMPARISON
  // A word follows on from the received bits before it exactly when no bit breaks the recurrence.
  assign received = {data, received_tail};

  for (genvar position = 0; position < 128; position++) begin : recurrence
    assign broken[position] = received[LENGTH + position] ^ received[position] ^ received[LENGTH + position - TAP];
  end

  assign wrong = expected ^ data;

  for (genvar group = 0; group < GROUPS; group++) begin : groups
    tree_sum #(.COUNT(GROUP), .WIDTH(1), .SUM_BITS(GROUP_BITS)) ones (
      .values(wrong[group * GROUP +: GROUP]), .sum(group_count[group])
    );
  end

  // FIRST CLOCK: GROUP COUNTS
  // A clear drops the words on their way as well as the count. The recurrence is checked by groups
  // too, and the groups are combined in the next clock, which the word after can wait for because
  // words are two clocks apart.
  assign word_clean = group_broken == '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      expected <= '0;
      received_tail <= '0;
      counted <= 1'b0;
      counted_kept <= 1'b0;
      group_wrong <= '0;
      group_broken <= '0;
      counted_clean <= 1'b0;
      counted_tail_zero <= 1'b0;
    end else begin
      counted <= enable && !unlock;
      counted_kept <= enable && !unlock && !clear;
      if (enable && !unlock) begin
        expected <= predicted;
        received_tail <= data[127 -: LENGTH];
        group_wrong <= group_count;
        for (int group = 0; group < GROUPS; group++)
          group_broken[group] <= |broken[group * GROUP +: GROUP];
        counted_tail_zero <= data[127 -: LENGTH] == '0;
      end
      if (counted)
        counted_clean <= word_clean;
    end

  // SECOND AND THIRD CLOCKS: SUM
  localparam int QUARTER = GROUPS / 4;
  localparam int QUARTER_BITS = $clog2(QUARTER * GROUP) + 1;

  logic [3:0][QUARTER_BITS-1:0] quarter_count;
  logic [3:0][QUARTER_BITS-1:0] quarter_wrong;
  logic [7:0] total;
  logic [1:0] summed, summed_kept;
  logic [1:0] summed_clean, summed_tail_zero;
  logic [7:0] mismatches;

  for (genvar quarter = 0; quarter < 4; quarter++) begin : quarters
    tree_sum #(.COUNT(QUARTER), .WIDTH(GROUP_BITS), .SUM_BITS(QUARTER_BITS)) part (
      .values(group_wrong[quarter * QUARTER +: QUARTER]), .sum(quarter_count[quarter])
    );
  end

  tree_sum #(.COUNT(4), .WIDTH(QUARTER_BITS), .SUM_BITS(8)) whole (.values(quarter_wrong), .sum(total));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      summed <= '0;
      summed_kept <= '0;
      summed_clean <= '0;
      summed_tail_zero <= '0;
      quarter_wrong <= '0;
      mismatches <= '0;
    end else begin
      summed <= {summed[0], counted};
      summed_kept <= {summed_kept[0] && !clear, counted_kept && !clear};
      summed_clean <= {summed_clean[0], word_clean};
      summed_tail_zero <= {summed_tail_zero[0], counted_tail_zero};
      if (counted)
        quarter_wrong <= quarter_count;
      if (summed[0])
        mismatches <= total;
    end

  // FOURTH CLOCK: LOCK AND COUNT
  // The data moves on while the checker is stopped, so a lock kept over the gap would count every
  // bit of the next words.
  logic judged;

  assign judged = summed[1];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      unlock_late <= '0;
      good_words <= '0;
      bad_words <= '0;
      locked <= 1'b0;
    end else begin
      unlock_late <= {unlock_late[1:0], unlock};
      if (unlock_late[2]) begin
        good_words <= '0;
        bad_words <= '0;
        locked <= 1'b0;
      end else if (judged) begin
        // ACQUISITION
        if (!locked) begin
          bad_words <= '0;
          if (!summed_clean[1] || summed_tail_zero[1])
            good_words <= '0;
          else if (good_words == 2'(LOCK_WORDS - 1))
            locked <= 1'b1;
          else
            good_words <= good_words + 2'd1;
        end else begin
          good_words <= '0;
          if (mismatches > 8'(BAD_BITS)) begin
            if (bad_words == 3'(UNLOCK_WORDS - 1))
              locked <= 1'b0;
            else
              bad_words <= bad_words + 3'd1;
          end else
            bad_words <= '0;
        end
      end
    end

  // COUNT
  // Words are two clocks apart, so the count takes two: the low byte's sum, then the carry into the
  // high byte and the saturation. The count does not change between the two.
  logic [8:0] raised_low;  // with its carry
  logic [8:0] raised_high;
  logic       raising;     // raised_low holds a word to add

  assign raised_high = {1'b0, errors[15:8]} + 9'(raised_low[8]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      raised_low <= '0;
      raising <= 1'b0;
      errors <= '0;
    end else begin
      raised_low <= {1'b0, errors[7:0]} + {1'b0, mismatches};
      raising <= judged && summed_kept[1] && locked && !clear;
      if (clear)
        errors <= '0;
      else if (raising)
        errors <= raised_high[8] ? 16'hFFFF : {raised_high[7:0], raised_low[7:0]};
    end

endmodule
