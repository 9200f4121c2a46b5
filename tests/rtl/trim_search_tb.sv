// Self-checking bench of the trim search against a slicer with a known balance code.
`timescale 1ns / 1ps
module trim_search_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       judge = 1'b0;
  logic       high = 1'b0;
  logic       lopsided = 1'b0;
  logic [5:0] code;
  logic       trial, done, railed;

  int errors = 0;
  int searches = 0;
  int trials = 0;
  int dones = 0;
  int balance = 0;            // in quarter steps: the slicer decides 1 when 4 * code < balance
                              // and splits its decisions by noise within a quarter step of it

  trim_search dut (.*);

  always #2 clk = ~clk;

  always @(posedge clk) begin
    if (trial) trials <= trials + 1;
    if (done) dones <= dones + 1;
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      errors++;
      $display("FAIL %s (balance %0d, code %0d, trial %b, done %b, railed %b)", what, balance, code, trial, done, railed);
    end
  endtask

  // SLICER MODEL
  // The judge comes after a wait of 0 to 3 cycles, as the caller counts bits.
  task automatic answer();
    int wait_cycles;
    @(posedge clk);
    while (!trial) @(posedge clk);
    wait_cycles = $urandom_range(0, 3);
    repeat (wait_cycles) @(posedge clk);
    @(negedge clk);
    high = (4 * int'(code) < balance);
    lopsided = (4 * int'(code) < balance) ? (balance - 4 * int'(code) >= 2) : (4 * int'(code) - balance >= 2);
    judge = 1'b1;
    @(negedge clk);
    judge = 1'b0;
    high = $urandom_range(0, 1);
    lopsided = $urandom_range(0, 1);
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  // A search that ends at code 0 tries code 0 once more. An end code is railed when the slicer
  // there still leans outward by more than a quarter step.
  task automatic search(input int target);
    int expected, trial_count, trials_before, dones_before;
    bit beyond;
    balance = target;
    trials_before = trials;
    dones_before = dones;
    expected = (target <= 0) ? 0 : (target + 3) / 4 - 1;
    if (expected > 63) expected = 63;
    trial_count = (expected == 0) ? 7 : 6;
    beyond = (expected == 0 && target <= -2) || (expected == 63 && target >= 4 * 63 + 2);
    pulse_start();
    repeat (trial_count) answer();
    @(posedge clk);
    #1;
    searches++;
    check(trials - trials_before == trial_count, "a trial pulse for each code tried");
    check(dones - dones_before == 1, "one done pulse");
    if (beyond) begin
      check(railed && code == 6'(expected), "railed search keeps its end code");
    end else begin
      check(!railed && code == 6'(expected), "search result");
      check((4 * int'(code) < target || target - 4 * int'(code) >= -1) && 4 * (int'(code) + 1) >= target - 1,
            "balance within a quarter step of the code and the next");
    end
  endtask

  initial begin
    // RESET
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1;
    check((^{code, trial, done, railed}) !== 1'bx, "no unknown output in reset");
    check(code == 6'd32 && !trial && !done && !railed, "reset values");
    @(negedge clk);
    rst_n = 1'b1;

    // JUDGE WHILE IDLE IS IGNORED
    @(negedge clk);
    judge = 1'b1;
    high = 1'b0;
    @(negedge clk);
    judge = 1'b0;
    #1;
    check(code == 6'd32 && !done && !trial, "idle judge ignored");

    // EVERY BALANCE OVER THE RANGE AND BEYOND
    for (int target = -8; target <= 4 * 64 + 8; target++) search(target);

    // RESTART IN THE MIDDLE OF A SEARCH
    balance = 40;
    pulse_start();
    repeat (3) answer();
    repeat (2) @(posedge clk);
    search(200);

    // UNKNOWN DECISION OUTSIDE A JUDGE STROBE
    high = 1'bx;
    lopsided = 1'bx;
    repeat (4) @(posedge clk);
    #1;
    check((^{code, trial, done, railed}) !== 1'bx, "no unknown output when high is unknown between strobes");

    $display("trim_search_tb: %0d searches, %0d errors", searches, errors);
    if (errors == 0) $display("PASS");
    $finish;
  end

  initial begin
    #1000000;
    $display("FAIL time-out");
    $finish;
  end

endmodule
