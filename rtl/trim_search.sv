// Six-bit successive-approximation search of one slicer's offset trim.
`timescale 1ns / 1ps
module trim_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,     // one-cycle pulse, begins from mid-scale
  input  logic       judge,     // one-cycle strobe, high is valid for the code under trial
  input  logic       high,      // the forced sampler decided 1 on most bits at this code
  input  logic       lopsided,  // and on three quarters of them or more, on the side of high
  output logic [5:0] code,
  output logic       trial,     // a new trial code is applied
  output logic       done,      // one-cycle pulse
  output logic       railed     // the offset lies beyond an end code, which code then holds
);

  localparam logic [5:0] MID = 6'd32;

  logic [5:0] probe;            // bit under trial, one-hot, zero while idle
  logic       bottom_check;     // trial at code 0, which the six bits never try
  logic [5:0] kept;

  // A higher code raises the threshold, so ones at this code keep the bit.
  assign kept = high ? code : code & ~probe;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code         <= MID;
      probe        <= '0;
      bottom_check <= 1'b0;
      trial        <= 1'b0;
      done         <= 1'b0;
      railed       <= 1'b0;
    end else begin
      trial <= 1'b0;
      done  <= 1'b0;

      if (start) begin
        code         <= MID;
        probe        <= 6'b100000;
        bottom_check <= 1'b0;
        trial        <= 1'b1;
        railed       <= 1'b0;
      end else if (judge && bottom_check) begin
        bottom_check <= 1'b0;
        done         <= 1'b1;
        railed       <= !high && lopsided;
      end else if (judge && probe != '0) begin
        probe <= probe >> 1;
        if (probe[0]) begin
          // RANGE ENDS
          // An end code is railed only when its own trial still leans further out on three
          // quarters of the bits. An offset cancelled at the end code itself leaves the decisions
          // split by noise, and that search is in range. Code 63 was the last trial, and code 0
          // is tried once more here. A railed search keeps its end code, which leaves only the
          // offset beyond it.
          if (kept == '0) begin
            code         <= '0;
            bottom_check <= 1'b1;
            trial        <= 1'b1;
          end else if (kept == '1 && lopsided) begin
            done   <= 1'b1;
            code   <= kept;
            railed <= 1'b1;
          end else begin
            done <= 1'b1;
            code <= kept;
          end
        end else begin
          code  <= kept | (probe >> 1);
          trial <= 1'b1;
        end
      end
    end
  end

endmodule
