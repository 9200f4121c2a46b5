// Reset test of igura_logic: every output bit known after rst is driven high, then low.
`timescale 1ns / 1ps
module reset_tb;

  logic         clk_word = 1'b0;
  logic         rst;
  logic [63:0]  word = '0;
  logic [7:0]   err = '0;
  logic         rc_cmp = 1'b0;
  logic [7:0]   reg_addr = '0;
  logic [15:0]  reg_wdata = '0;
  logic         reg_write = 1'b0;
  logic         idle_request = 1'b0;

  logic [3:0]   rc_code;
  logic         rc_reset, rc_integrate;
  logic [4:0]   rc_tap;
  logic [5:0]   trim_ep, trim_em, trim_op, trim_om, trim_er, h1, tail, dlev;
  logic [1:0]   sel_force;
  logic         cal_zero, bias_en;
  logic [127:0] word128;
  logic         word128_valid, clk_half;
  logic [15:0]  reg_rdata, status;

  igura_logic dut (.*);

  always #2 clk_word = !clk_word;

  // Every output in one vector, so each bit is counted once
  logic [224:0] observed;
  assign observed = {rc_code, rc_reset, rc_integrate, rc_tap, trim_ep, trim_em, trim_op, trim_om, trim_er, h1, tail,
                     dlev, sel_force, cal_zero, bias_en, word128, word128_valid, clk_half, reg_rdata, status};

  function automatic int unknown_bits(input logic [224:0] value);
    int count = 0;
    for (int index = 0; index < $bits(value); index++)
      if ($isunknown(value[index]))
        count++;
    return count;
  endfunction

  int in_reset, after_reset;

  initial begin
    rst = 1'b1;
    #1 in_reset = unknown_bits(observed);
    repeat (4) @(posedge clk_word);
    #1 rst = 1'b0;
    repeat (8) @(posedge clk_word);
    #1 after_reset = unknown_bits(observed);
    $display("unknown bits in reset = %0d", in_reset);
    $display("unknown bits after reset = %0d", after_reset);
    $display("reset_unknowns = %0d", in_reset + after_reset);
    $finish;
  end

endmodule
