// Word order and code constants shared by the lane's logic.
`timescale 1ns / 1ps
package igura_pkg;

  localparam logic [5:0] MID_SCALE = 6'd32;
  localparam logic [3:0] RC_NOMINAL = 4'b1000;
  localparam int VOTE_DEPTH = 6;  // clocks from the LMS's word register to its votes

  function automatic logic [5:0] clamp_code(input logic signed [10:0] value);
    if (value < 0)
      clamp_code = 6'd0;
    else if (value > 63)
      clamp_code = 6'd63;
    else
      clamp_code = value[5:0];
  endfunction

endpackage
