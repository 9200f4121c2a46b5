// Self-checking bench of the trim search against a slicer with a known balance code.
`timescale 1ns / 1ps
module trim_search_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       judge = 1'b0;
  logic       high = 1'b0;
  logic [5:0] code;
  logic       trial, done, railed;

  int errors = 0;
  int searches = 0;
  int trials = 0;
  int dones = 0;
  int balance = 0;            // in quarter steps: the slicer decides 1 when 4 * code < balance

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
    judge = 1'b1;
    @(negedge clk);
    judge = 1'b0;
    high = $urandom_range(0, 1);
  endtask

  task automatic pulse_start();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
  endtask

  task automatic search(input int target);
    int expected, trials_before, dones_before;
    balance = target;
    trials_before = trials;
    dones_before = dones;
    pulse_start();
    repeat (6) answer();
    @(posedge clk);
    #1;
    expected = (target <= 0) ? 0 : (target + 3) / 4 - 1;
    if (expected > 63) expected = 63;
    searches++;
    check(trials - trials_before == 6, "six trial pulses");
    check(dones - dones_before == 1, "one done pulse");
    if (expected == 0 || expected == 63) begin
      check(railed && code == 6'd32, "railed search returns mid-scale");
    end else begin
      check(!railed && code == 6'(expected), "search result");
      check(4 * int'(code) < target && 4 * (int'(code) + 1) >= target, "balance between code and the next");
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
