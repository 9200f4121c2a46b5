// Known answers for prbs_checker: lock, counted errors, the bad-word limit, clear, saturation and word order.
`timescale 1ns / 1ps
module prbs_checker_tb;

  localparam int JUDGED = 3;  // clocks from a word's edge to its lock, one more to its count

  logic         clk = 0;
  logic         rst_n = 0;
  logic         enable = 0;
  logic         unlock = 0;
  logic         clear = 0;
  logic [127:0] data = '0;
  logic [15:0]  errors7, errors31;
  logic         locked7, locked31;
  logic [6:0]   state7 = 7'h7F;
  logic [30:0]  state31 = 31'h7FFFFFFF;
  int           failures = 0;

  prbs_checker #(.LENGTH(7), .TAP(6)) checker7 (
    .clk, .rst_n, .enable, .unlock, .data, .clear, .errors(errors7), .locked(locked7)
  );
  prbs_checker #(.LENGTH(31), .TAP(28)) checker31 (
    .clk, .rst_n, .enable, .unlock, .data, .clear, .errors(errors31), .locked(locked31)
  );

  always #2 clk = !clk;

  function automatic logic [127:0] next7();
    logic [127:0] word;
    for (int n = 0; n < 128; n++) begin
      word[n] = state7[0] ^ state7[1];
      state7 = {word[n], state7[6:1]};
    end
    return word;
  endfunction

  function automatic logic [127:0] next31();
    logic [127:0] word;
    for (int n = 0; n < 128; n++) begin
      word[n] = state31[0] ^ state31[3];
      state31 = {word[n], state31[30:1]};
    end
    return word;
  endfunction

  function automatic logic [127:0] flips(input int count);
    logic [127:0] mask = '0;
    for (int n = 0; n < count; n++)
      mask[(n * 37 + 5) % 128] = 1'b1;
    return mask;
  endfunction

  // One word on one clock and none on the next, as the retimer gives them.
  task automatic send(input logic [127:0] word);
    @(negedge clk);
    data = word;
    enable = 1'b1;
    @(negedge clk);
    enable = 1'b0;
  endtask

  task automatic settle();
    repeat (JUDGED + 1) @(negedge clk);
  endtask

  task automatic expect_that(input logic condition, input string what);
    if (!condition) begin
      failures++;
      $display("FAIL %s (errors %0d, %0d, locked %b, %b)", what, errors7, errors31, locked7, locked31);
    end
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1;

    // LOCK
    // The first word after reset has no bits before it to follow on from.
    send(next7());
    send(next7());
    settle();
    expect_that(!locked7, "locked on one word");
    send(next7());
    repeat (JUDGED - 1) @(negedge clk);
    expect_that(!locked7, "lock before its clocks have passed");
    @(negedge clk);
    expect_that(locked7 && !locked31, "PRBS7 lock three clocks after the second clean word");

    // COUNT
    send(next7() ^ flips(5));
    send(next7() ^ flips(1));
    send(next7());
    settle();
    expect_that(errors7 == 6 && locked7, "5 and 1 errors counted");
    repeat (4) send(next7() ^ flips(32));
    settle();
    expect_that(errors7 == 134 && locked7, "32 wrong bits are not a bad word");

    // BAD WORDS
    repeat (3) send(next7() ^ flips(33));
    settle();
    expect_that(locked7 && errors7 == 233, "lock kept over three bad words");
    send(next7() ^ flips(33));
    settle();
    expect_that(!locked7 && errors7 == 266, "lock dropped on the fourth bad word");
    // The first word after the drop follows on from a wrong tail, so it can't count as clean.
    send(next7() ^ flips(1));
    send(next7());
    settle();
    expect_that(!locked7, "relock on one clean word");
    send(next7());
    settle();
    expect_that(locked7 && errors7 == 266, "relock after two clean words, nothing counted unlocked");

    // CLEAR
    send(next7() ^ flips(3));
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    settle();
    expect_that(errors7 == 0, "clear drops the word on its way");
    send(next7() ^ flips(2));
    settle();
    expect_that(errors7 == 2, "count after clear");

    // UNLOCK
    unlock = 1'b1;
    repeat (3) @(negedge clk);
    unlock = 1'b0;
    settle();
    expect_that(!locked7 && errors7 == 2, "unlock drops the lock and keeps the count");

    // SATURATION
    send(next7());
    send(next7());
    send(next7());
    settle();
    expect_that(locked7, "relock after unlock");
    repeat (2100) send(next7() ^ flips(32));
    settle();
    expect_that(errors7 == 16'hFFFF && locked7, "count saturates at 65535");

    // PRBS31 AND WORD ORDER
    rst_n = 0;
    @(negedge clk);
    rst_n = 1;
    repeat (6) begin
      logic [127:0] word;
      word = next31();
      send({word[63:0], word[127:64]});
    end
    settle();
    expect_that(!locked31, "PRBS31 locked on words with their halves swapped");
    repeat (3) send(next31());
    settle();
    expect_that(locked31 && !locked7, "PRBS31 lock");
    send(next31() ^ flips(7));
    settle();
    expect_that(errors31 == 7 && errors7 == 0, "PRBS31 count");

    $display("prbs_checker_tb: %0d failures", failures);
    if (failures == 0)
      $display("PASS");
    $finish;
  end

endmodule
