// Self-synchronising PRBS checker on 128 bits at a time, bit 0 the earliest.
`timescale 1ns / 1ps
module prbs_checker #(
  parameter int LENGTH = 7,  // b[n] = b[n - LENGTH] ^ b[n - TAP]
  parameter int TAP = 6
) (
  input  logic         clk,
  input  logic         rst_n,
  input  logic         enable,
  input  logic         unlock,    // drops the lock, so the checker acquires again
  input  logic [127:0] data,
  input  logic         clear,
  output logic [15:0]  errors,
  output logic         locked
);

  localparam int LOCK_WORDS = 2;    // error-free words before lock
  localparam int UNLOCK_WORDS = 4;  // consecutive bad words before lock is dropped
  localparam int BAD_BITS = 32;     // more mismatches than this make a word bad

  logic [LENGTH-1:0] own_state;     // last bits of the sequence the checker runs itself
  logic [LENGTH-1:0] received_tail;
  logic [127:0]      expected;
  logic [7:0]        mismatches;
  logic [1:0]        good_words;
  logic [2:0]        bad_words;

  logic [LENGTH+127+TAP:0] sequence_bits;

  // Every bit of a block of TAP bits depends only on bits before the block, so the sequence is
  // built a block at a time. This keeps the simulation fast and gives the same XOR network.
  always_comb begin
    sequence_bits = '0;
    sequence_bits[LENGTH-1:0] = locked ? own_state : received_tail;
    for (int start = LENGTH; start < LENGTH + 128; start += TAP)
      sequence_bits[start +: TAP] = sequence_bits[start - LENGTH +: TAP] ^ sequence_bits[start - TAP +: TAP];
  end

  assign expected = sequence_bits[LENGTH+127:LENGTH];
  assign mismatches = 8'($countones(expected ^ data));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      own_state <= '0;
      received_tail <= '0;
      good_words <= '0;
      bad_words <= '0;
      locked <= 1'b0;
      errors <= '0;
    end else begin
      // The data moves on while the checker is stopped, so a lock kept over the gap would count
      // every bit of the next words.
      if (unlock) begin
        good_words <= '0;
        bad_words <= '0;
        locked <= 1'b0;
      end else if (enable) begin
        received_tail <= data[127 -: LENGTH];
        own_state <= expected[127 -: LENGTH];

        // ACQUISITION
        if (!locked) begin
          bad_words <= '0;
          if (mismatches != 0 || data[127 -: LENGTH] == '0)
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

      // COUNT
      if (clear)
        errors <= '0;
      else if (enable && locked && errors != 16'hFFFF)
        errors <= (17'(errors) + 17'(mismatches) > 17'hFFFF) ? 16'hFFFF : errors + 16'(mismatches);
    end

endmodule
