// Sum of equal-width unsigned values as a balanced tree of adders.
`timescale 1ns / 1ps
module tree_sum #(
  parameter int COUNT = 2,
  parameter int WIDTH = 1,     // bits of each value
  parameter int SUM_BITS = 2
) (
  input  logic [COUNT*WIDTH-1:0] values,  // value i in bits [i*WIDTH +: WIDTH]
  output logic [SUM_BITS-1:0]    sum
);

  if (COUNT == 1) begin : leaf
    assign sum = SUM_BITS'(values);
  end else begin : halves
    localparam int LOW = COUNT / 2;
    logic [SUM_BITS-1:0] low_sum, high_sum;

    tree_sum #(.COUNT(LOW), .WIDTH(WIDTH), .SUM_BITS(SUM_BITS)) low (
      .values(values[LOW*WIDTH-1:0]), .sum(low_sum)
    );
    tree_sum #(.COUNT(COUNT - LOW), .WIDTH(WIDTH), .SUM_BITS(SUM_BITS)) high (
      .values(values[COUNT*WIDTH-1:LOW*WIDTH]), .sum(high_sum)
    );

    assign sum = low_sum + high_sum;
  end

endmodule
