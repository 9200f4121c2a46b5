// Runs one tail capacitor search, answering each tap from a table of transistor comparator decisions.
`timescale 1ns/1ps
module rc_tune_search;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       rc_cmp;
  logic       rc_reset, rc_integrate, busy, done, flag_high, flag_low;
  logic [4:0] rc_tap;
  logic [3:0] rc_code;

  logic [16:0] decision;
  string       table_text;
  int          reset_cycles = 0;
  int          integrate_cycles = 0;
  int          settle_cycles = 0;
  int          since_tap = 0;
  logic [4:0]  last_tap;

  rc_tune_ctrl dut (.*);

  always #2 clk = ~clk;

  always_comb rc_cmp = decision[rc_tap];

  // CONTROL TIMING
  always @(posedge clk) if (busy) begin
    if (rc_reset) reset_cycles = reset_cycles + 1;
    if (rc_integrate) integrate_cycles = integrate_cycles + 1;
    if (!rc_reset && !rc_integrate && integrate_cycles > 0) begin
      since_tap = (rc_tap == last_tap) ? since_tap + 1 : 1;
      if (since_tap > settle_cycles) settle_cycles = since_tap;
      if (rc_tap != last_tap) $display("tap = %0d", rc_tap);
      last_tap = rc_tap;
    end
  end

  initial last_tap = 5'd31;

  initial begin
    if (!$value$plusargs("decisions=%s", table_text) || table_text.len() != 17)
      $fatal(1, "+decisions needs one character for each of the 17 taps, tap 0 first");
    for (int k = 0; k < 17; k++) begin
      if (table_text[k] == "1") decision[k] = 1'b1;
      else if (table_text[k] == "0") decision[k] = 1'b0;
      else $fatal(1, "decision %0d is neither 0 nor 1", k);
    end

    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #5 @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    start = 1'b1;
    @(negedge clk) start = 1'b0;
    for (int cycle = 0; !done; cycle++) begin
      if (cycle == 200) $fatal(1, "the search never ended");
      @(posedge clk);
    end
    @(negedge clk);
    if ((^{rc_code, flag_high, flag_low}) === 1'bx) $fatal(1, "unknown result");
    $display("code = %0d", rc_code);
    $display("flag_high = %0d", flag_high);
    $display("flag_low = %0d", flag_low);
    $display("reset_cycles = %0d", reset_cycles);
    $display("integrate_cycles = %0d", integrate_cycles);
    $display("settle_cycles = %0d", settle_cycles);
    $finish;
  end

endmodule
