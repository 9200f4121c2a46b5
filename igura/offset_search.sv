// Runs the trim search once for each slicer, deciding from that slicer's measured threshold table.
`timescale 1ns / 1ps
module offset_search;

  localparam int SLICERS = 5;
  localparam int WAIT = 4;       // word clocks between a trial code and its judge

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       judge = 1'b0;
  logic       high = 1'b0;
  logic       lopsided = 1'b1;  // every decision from a table goes one way
  logic [5:0] code;
  logic       trial, done, railed;

  int threshold [SLICERS][64];   // microvolts against the quiet summer output
  int force_of [SLICERS];        // sel_force that shows the slicer: 1 the +h1 side, 2 the -h1 side, 0 own path
  logic [5:0] trim [SLICERS];

  trim_search search (.*);

  always #2 clk = ~clk;

  // DECISIONS
  // A sampler decides 1 when the quiet summer output lies above its threshold at its own code. Each
  // phase's mux shows the sampler that sel_force picks; the error sampler has its own path.
  function automatic logic decision(int index);
    return threshold[index][trim[index]] < 0;
  endfunction

  function automatic logic observed(int phase_plus, int phase_minus, int sel_force, int own);
    if (own >= 0) return decision(own);
    return sel_force == 1 ? decision(phase_plus) : decision(phase_minus);
  endfunction

  // READ THE TABLES
  initial begin
    string path;
    int file, index, force_value, count, value;
    if (!$value$plusargs("thresholds=%s", path)) begin
      $display("error: no +thresholds file");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    for (int line = 0; line < SLICERS; line++) begin
      count = $fscanf(file, "%d %d", index, force_value);
      if (count != 2 || index < 0 || index >= SLICERS) begin
        $display("error: unreadable line %0d in %s", line, path);
        $finish;
      end
      force_of[index] = force_value;
      for (int k = 0; k < 64; k++) begin
        if ($fscanf(file, "%d", value) != 1) begin
          $display("error: short table for slicer %0d", index);
          $finish;
        end
        threshold[index][k] = value;
      end
    end
    $fclose(file);
  end

  // SEARCH EACH SLICER IN TURN
  // slicer order ep, em, op, om, er; the data samplers of a phase are 0/1 and 2/3
  initial begin
    int plus, minus, own, sel_force;
    for (int index = 0; index < SLICERS; index++) trim[index] = 6'd32;
    #1 rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;

    for (int index = 0; index < SLICERS; index++) begin
      sel_force = force_of[index];
      plus = index < 2 ? 0 : 2;
      minus = plus + 1;
      own = sel_force == 0 ? index : -1;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      while (!done) begin
        @(posedge clk);
        if (trial) begin
          trim[index] = code;
          repeat (WAIT) @(posedge clk);
          @(negedge clk);
          high = observed(plus, minus, sel_force, own);
          judge = 1'b1;
          @(negedge clk);
          judge = 1'b0;
        end
      end
      @(negedge clk);
      trim[index] = code;
      $display("trim %0d %0d %0d", index, code, railed);
    end
    $display("search done");
    $finish;
  end

  initial begin
    #100000;
    $display("error: time-out");
    $finish;
  end

endmodule
