// Equivalence bench of the pipelined LMS votes against the single-clock vote they replace.
`timescale 1ns / 1ps
module lms_vote_tb;

  localparam int TAPS = 16;
  localparam int DEPTH = igura_pkg::VOTE_DEPTH;
  localparam int WORDS = 6000;      // word clocks for each decay
  localparam int SETTLE = 160;      // clocks after a decay change before votes are compared

  logic              clk = 1'b0;
  logic              rst_n = 1'b1;
  logic [127:0]      history = '0;
  logic [7:0]        err_held = '0;
  logic [1:0]        dwell_class = '0;
  logic [7:0]        tail_decay = 8'd205;
  logic signed [4:0] level_vote;
  logic signed [4:0] tail_vote;
  logic [7:0]        voted_err;

  lms_vote dut (.*);

  always #2 clk = ~clk;

  // REFERENCE
  // The weights and the vote of the single-clock LMS, kept here as the reference only.
  logic [7:0] weight [TAPS];
  logic [7:0] decay_used;
  logic [4:0] weight_index;
  logic       weights_ready;
  logic [7:0] next_weight;

  assign next_weight = 8'((16'(weight[weight_index[3:0] - 4'd1]) * 16'(tail_decay) + 16'd128) >> 8);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      for (int tap = 0; tap < TAPS; tap++)
        weight[tap] <= '0;
      decay_used <= '0;
      weight_index <= '0;
      weights_ready <= 1'b0;
    end else if (!weights_ready || decay_used != tail_decay) begin
      weight[0] <= 8'd255;
      decay_used <= tail_decay;
      weight_index <= 5'd1;
      weights_ready <= 1'b1;
    end else if (weight_index != 5'(TAPS)) begin
      weight[weight_index[3:0]] <= next_weight;
      weight_index <= weight_index + 5'd1;
    end

  logic signed [4:0] reference_level;
  logic signed [4:0] reference_tail;
  int                zero_filters;

  always_comb begin
    reference_level = '0;
    reference_tail = '0;
    zero_filters = 0;
    for (int slot = 0; slot < 8; slot++) begin
      logic               now_bit, last_bit, matched;
      logic signed [13:0] filtered;
      now_bit = history[64 + 8 * slot + 7];
      last_bit = history[64 + 8 * slot + 6];
      case (dwell_class)
        2'd0: matched = now_bit & last_bit;
        2'd1: matched = now_bit & !last_bit;
        default: matched = !now_bit & !last_bit;
      endcase
      filtered = '0;
      if (matched) begin
        for (int tap = 0; tap < TAPS; tap++)
          if (history[64 + 8 * slot + 4 - tap])
            filtered = filtered + 14'(weight[tap]);
          else
            filtered = filtered - 14'(weight[tap]);
        reference_level = err_held[slot] ? reference_level + 5'sd1 : reference_level - 5'sd1;
        if (filtered != 0)
          reference_tail = (err_held[slot] == (filtered > 0)) ? reference_tail + 5'sd1 : reference_tail - 5'sd1;
        else
          zero_filters++;
      end
    end
  end

  // STIMULUS AND CHECK
  // One word in four is a period-4 pattern. With weights that fall by one a tap (decay 255) one of
  // its phases filters to exactly zero, which random words almost never do.
  int errors = 0;
  int compared = 0;
  int tail_votes = 0;
  int zero_votes = 0;
  int since_change = 0;
  logic signed [4:0] expected_level [$];
  logic signed [4:0] expected_tail [$];
  logic [7:0]        expected_err [$];
  logic              expected_valid [$];

  function automatic logic [63:0] random_word();
    logic [63:0] word;
    case ($urandom % 8)
      0: word = {16{4'b1001}};
      1: word = {16{4'b0110}};
      default: word = {$urandom, $urandom};
    endcase
    return word;
  endfunction

  task automatic run_decay(input logic [7:0] decay);
    tail_decay = decay;
    since_change = 0;
    repeat (WORDS) begin
      @(negedge clk);
      history = {random_word(), history[127:64]};
      err_held = 8'($urandom);
      dwell_class = 2'($urandom % 3);
      @(posedge clk);
      #0.1;
    end
  endtask

  always @(posedge clk) begin
    if (rst_n) begin
      expected_level.push_back(reference_level);
      expected_tail.push_back(reference_tail);
      expected_err.push_back(err_held);
      expected_valid.push_back(since_change >= SETTLE);
      if (since_change >= SETTLE && zero_filters > 0)
        zero_votes += zero_filters;
      since_change <= since_change + 1;
      if (expected_level.size() > DEPTH) begin
        logic signed [4:0] level_wanted, tail_wanted;
        logic [7:0]        err_wanted;
        logic              valid;
        level_wanted = expected_level.pop_front();
        tail_wanted = expected_tail.pop_front();
        err_wanted = expected_err.pop_front();
        valid = expected_valid.pop_front();
        if (valid) begin
          compared++;
          if (tail_wanted != 0)
            tail_votes++;
          if (level_vote !== level_wanted || tail_vote !== tail_wanted || voted_err !== err_wanted) begin
            errors++;
            if (errors <= 10)
              $display("FAIL decay %0d: level %0d tail %0d err %h, reference %0d %0d %h", tail_decay, level_vote,
                       tail_vote, voted_err, level_wanted, tail_wanted, err_wanted);
          end
        end
      end
    end
  end

  initial begin
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    run_decay(8'd205);
    run_decay(8'd255);
    run_decay(8'd128);
    run_decay(8'd1);
    run_decay(8'd0);
    run_decay(8'd230);
    $display("lms_vote_tb: %0d words compared, %0d with a tail vote, %0d zero filters", compared, tail_votes,
             zero_votes);
    if (compared < 5 * WORDS)
      begin errors++; $display("FAIL only %0d words compared", compared); end
    if (zero_votes == 0)
      begin errors++; $display("FAIL no matched slot filtered to zero"); end
    $display("lms_vote_tb: %0d failures", errors);
    if (errors == 0)
      $display("PASS");
    $finish;
  end

endmodule
