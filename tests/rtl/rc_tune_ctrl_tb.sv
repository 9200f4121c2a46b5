// Checks the tail capacitor search against a table of held levels and expected codes.
`timescale 1ns/1ps
module rc_tune_ctrl_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       rc_cmp;
  logic       rc_reset, rc_integrate, busy, done, flag_high, flag_low;
  logic [4:0] rc_tap;
  logic [3:0] rc_code;

  real        tap_level [0:16];
  real        held;
  int         failures = 0;
  int         cases = 0;

  rc_tune_ctrl dut (.*);

  always #2 clk = ~clk;  // 250 MHz word clock

  // replica and comparator
  always_comb rc_cmp = held > tap_level[rc_tap];

  // OUTPUT RULES
  int integrate_run = 0;
  always @(posedge clk) if (rst_n) begin
    if (rc_reset && rc_integrate) begin
      $display("FAIL: precharge and integration overlap at %0t", $time);
      failures = failures + 1;
    end
    if (rc_integrate) integrate_run = integrate_run + 1;
    if (rc_tap > 5'd16) begin
      $display("FAIL: tap %0d does not exist", rc_tap);
      failures = failures + 1;
    end
  end

  task automatic run_case(input real level, input int code, input int high, input int low);
    logic [3:0] previous, found;
    int         cycles;
    cycles = 0;
    held = level;
    previous = rc_code;
    integrate_run = 0;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    while (!done) begin
      @(posedge clk); #0.1;
      if (!done && rc_code !== previous) begin
        $display("FAIL: rc_code moved during the search at level %f", level);
        failures = failures + 1;
        previous = rc_code;
      end
      cycles = cycles + 1;
      if (cycles > 100) begin
        $display("FAIL: no done at level %f", level);
        failures = failures + 1;
        break;
      end
    end
    cases = cases + 1;
    found = rc_code;
    if (rc_code !== 4'(code) || flag_high !== 1'(high) || flag_low !== 1'(low)) begin
      $display("FAIL: level %f gave code %0d flags %b%b, expected %0d flags %0d%0d",
               level, rc_code, flag_high, flag_low, code, high, low);
      failures = failures + 1;
    end
    if (integrate_run != dut.INTEGRATE_CYCLES) begin
      $display("FAIL: integration lasted %0d cycles", integrate_run);
      failures = failures + 1;
    end
    @(posedge clk); #0.1;
    if (done || busy || rc_code !== found) begin
      $display("FAIL: done or busy held, or the code was lost, after level %f", level);
      failures = failures + 1;
    end
  endtask

  initial begin
    int   file, found, code, high, low;
    real  level;
    string path;

    if (!$value$plusargs("cases=%s", path)) $fatal(1, "no +cases file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int k = 0; k <= 16; k++)
      if ($fscanf(file, "%f", tap_level[k]) != 1) $fatal(1, "tap %0d missing in %s", k, path);

    // RESET
    held = 0.5;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #5;
    if ($isunknown({rc_reset, rc_integrate, rc_tap, rc_code, busy, done, flag_high, flag_low}) || rc_code !== 4'b1000) begin
      $display("FAIL: outputs after reset %b %b %b %b", rc_reset, rc_integrate, rc_tap, rc_code);
      failures = failures + 1;
    end
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // CASES
    while (!$feof(file)) begin
      found = $fscanf(file, "%f %d %d %d\n", level, code, high, low);
      if (found == 4) run_case(level, code, high, low);
      else if (found > 0) $fatal(1, "garbled case line in %s", path);
    end
    $fclose(file);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
