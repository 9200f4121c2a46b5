// Puts the eight branches' slots of a 64-bit word in time order, bit 0 the earliest.
`timescale 1ns / 1ps
module word_order (
  input  logic [63:0] word,
  output logic [63:0] ordered
);

  // Branches 0 to 7 carry bits 0, -4, -2, -6, -1, -5, -3 and -7 of each group of eight, so a
  // branch's place counted from the end of the group is its number with the three bits reversed.
  for (genvar branch = 0; branch < 8; branch++) begin : branches
    localparam int LAG = 7 - ((branch % 2) * 4 + ((branch / 2) % 2) * 2 + branch / 4);
    for (genvar slot = 0; slot < 8; slot++) begin : slots
      assign ordered[8 * slot + LAG] = word[8 * branch + slot];
    end
  end

endmodule
