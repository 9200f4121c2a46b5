// Digital control of the Igura receiver lane on the 250 MHz word clock.
`timescale 1ns / 1ps
module igura_logic (
  input  logic         clk_word,
  input  logic         rst,            // asynchronous, high; the dividers leave it first

  // LANE
  input  logic [63:0]  word,
  input  logic [7:0]   err,
  input  logic         rc_cmp,
  output logic [3:0]   rc_code,
  output logic         rc_reset,
  output logic         rc_integrate,
  output logic [4:0]   rc_tap,
  output logic [5:0]   trim_ep,
  output logic [5:0]   trim_em,
  output logic [5:0]   trim_op,
  output logic [5:0]   trim_om,
  output logic [5:0]   trim_er,
  output logic [5:0]   h1,
  output logic [5:0]   tail,
  output logic [5:0]   dlev,
  output logic [1:0]   sel_force,
  output logic         cal_zero,
  output logic         bias_en,

  // HOST
  output logic [127:0] word128,
  output logic         word128_valid,
  output logic         clk_half,
  input  logic [7:0]   reg_addr,
  input  logic [15:0]  reg_wdata,
  input  logic         reg_write,
  output logic [15:0]  reg_rdata,
  input  logic         idle_request,
  output logic [15:0]  status
);

  localparam int EP = 0, EM = 1, OP = 2, OM = 3, ER = 4;

  // RESET AND INPUTS
  logic        reset_n;        // rst, synchronized
  logic        rst_n;          // reset_n or a soft restart
  logic        restart;
  logic        rc_cmp_sync;
  logic        idle_sync;
  logic [63:0] word_in;
  logic [63:0] ordered;
  logic [7:0]  err_in;

  reset_sync reset_release (.clk(clk_word), .rst, .rst_n(reset_n));
  bit_sync rc_cmp_input (.clk(clk_word), .rst_n(reset_n), .d(rc_cmp), .q(rc_cmp_sync));
  bit_sync idle_input (.clk(clk_word), .rst_n(reset_n), .d(idle_request), .q(idle_sync));

  // A soft restart resets everything but the register block, the input registers and the retimer
  // for one clock. It comes from a flop, so it asserts and releases on the clock edge as the
  // synchronized reset does.
  assign rst_n = reset_n && !restart;

  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      word_in <= '0;
      err_in <= '0;
    end else begin
      word_in <= word;
      err_in <= err;
    end

  word_order time_order (.word(word_in), .ordered);

  // REGISTERS
  logic [7:0]  trim_settle;
  logic [7:0]  trim_words;
  logic [7:0]  dwell_settle;
  logic [7:0]  dwell_words;
  logic [15:0] train_dwells;
  logic [7:0]  tail_decay;
  logic [15:0] bias_settle;
  logic [15:0] rc_timeout;
  logic [15:0] cal_timeout;
  logic        clear_prbs7;
  logic        clear_prbs31;
  logic [8:0]  override;       // codes set from the registers: rc_code, the trims ep to er, h1, tail, dlev
  logic [3:0]  rc_set;
  logic [4:0][5:0] trim_set;
  logic [5:0]  h1_set;
  logic [5:0]  tail_set;
  logic [5:0]  dlev_set;

  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      trim_settle <= 8'd6;
      trim_words <= 8'd4;
      dwell_settle <= 8'd6;
      dwell_words <= 8'd8;
      train_dwells <= 16'd600;
      tail_decay <= 8'd205;
      bias_settle <= 16'd75;
      rc_timeout <= 16'd2048;
      cal_timeout <= 16'd1024;
      clear_prbs7 <= 1'b0;
      clear_prbs31 <= 1'b0;
      restart <= 1'b0;
      override <= '0;
      rc_set <= igura_pkg::RC_NOMINAL;
      trim_set <= {5{igura_pkg::MID_SCALE}};
      h1_set <= igura_pkg::MID_SCALE;
      tail_set <= '0;
      dlev_set <= igura_pkg::MID_SCALE;
    end else begin
      clear_prbs7 <= reg_write && reg_addr == 8'h20;
      clear_prbs31 <= reg_write && reg_addr == 8'h21;
      restart <= reg_write && reg_addr == 8'h0B && reg_wdata[0];
      if (reg_write)
        case (reg_addr)
          8'h02: trim_settle <= reg_wdata[7:0];
          8'h03: trim_words <= reg_wdata[7:0];
          8'h04: dwell_settle <= reg_wdata[7:0];
          8'h05: dwell_words <= reg_wdata[7:0];
          8'h06: train_dwells <= reg_wdata;
          8'h07: tail_decay <= reg_wdata[7:0];
          8'h08: bias_settle <= reg_wdata;
          8'h09: rc_timeout <= reg_wdata;
          8'h0A: cal_timeout <= reg_wdata;
          8'h30: override <= reg_wdata[8:0];
          8'h31: rc_set <= reg_wdata[3:0];
          8'h32: trim_set[EP] <= reg_wdata[5:0];
          8'h33: trim_set[EM] <= reg_wdata[5:0];
          8'h34: trim_set[OP] <= reg_wdata[5:0];
          8'h35: trim_set[OM] <= reg_wdata[5:0];
          8'h36: trim_set[ER] <= reg_wdata[5:0];
          8'h37: h1_set <= reg_wdata[5:0];
          8'h38: tail_set <= reg_wdata[5:0];
          8'h39: dlev_set <= reg_wdata[5:0];
          default: ;
        endcase
    end

  // SEQUENCER
  logic [3:0] state;
  logic       step_start;
  logic       step_timeout;
  logic [3:0] ended_step;
  logic       step_finished;
  logic       trained;
  logic       train_run;
  logic       dwell_done;
  logic       bias_on;
  logic       zero_input;
  logic [1:0] force_select;

  sequencer control (
    .clk(clk_word), .rst_n, .idle_request(idle_sync), .step_finished, .dwell_done,
    .rc_timeout, .cal_timeout, .train_dwells, .bias_settle,
    .state, .step_start, .step_timeout, .ended_step, .trained, .train_run,
    .bias_en(bias_on), .cal_zero(zero_input), .sel_force(force_select)
  );

  localparam logic [3:0] RC_TUNE = 4'd1, CAL_PLUS = 4'd2, CAL_MINUS = 4'd3, CAL_ERROR = 4'd4,
                         DATA = 4'd6, IDLE = 4'd7;

  // RC TUNING
  logic       rc_start;
  logic [3:0] rc_search_code;
  logic       rc_busy;
  logic       rc_done;
  logic       rc_flag_high;
  logic       rc_flag_low;
  logic       rc_finished;
  logic [3:0] rc_applied;
  logic [3:0] rc_status;     // done, high flag, low flag, time-out

  assign rc_start = step_start && state == RC_TUNE;

  // Each tap is held five word clocks before it is judged: three for the comparator to settle
  // and two for its synchronizer.
  rc_tune_ctrl #(.SETTLE_CYCLES(5)) tuning (
    .clk(clk_word), .rst_n, .start(rc_start), .rc_cmp(rc_cmp_sync),
    .rc_reset, .rc_integrate, .rc_tap, .rc_code(rc_search_code),
    .busy(rc_busy), .done(rc_done), .flag_high(rc_flag_high), .flag_low(rc_flag_low)
  );

  // A time-out applies the nominal code, because no end of the range is known to be nearer.
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      rc_finished <= 1'b0;
      rc_applied <= igura_pkg::RC_NOMINAL;
      rc_status <= '0;
    end else begin
      if (rc_start)
        rc_finished <= 1'b0;
      else if (rc_done && state == RC_TUNE && !rc_finished) begin
        rc_finished <= 1'b1;
        rc_applied <= rc_search_code;
        rc_status[2:0] <= {rc_flag_low, rc_flag_high, 1'b1};
      end
      if (step_timeout && ended_step == RC_TUNE) begin
        rc_applied <= igura_pkg::RC_NOMINAL;
        rc_status[3] <= 1'b1;
      end
    end

  // OFFSET CALIBRATION
  logic [4:0]  search_start;
  logic [4:0]  search_trial;
  logic [4:0]  search_done;
  logic [4:0]  search_railed;
  logic [4:0]  search_judge;
  logic [4:0]  search_high;
  logic [4:0]  search_lopsided;
  logic [5:0]  search_code [5];
  logic [4:0]  searching;     // started and not yet ended in this step
  logic [4:0]  railed;
  logic [5:0]  trim_base [5];
  logic        cal_timed_out;
  logic        even_judge, odd_judge, error_judge;
  logic        even_high, odd_high, error_high;
  logic        even_lopsided, odd_lopsided, error_lopsided;
  logic [4:0]  step_samplers;
  logic [4:0]  pending;       // samplers of this step whose search has not started
  logic [8:0]  quiet;         // word clocks left before they start
  logic        judges_held;

  always_comb
    case (state)
      CAL_PLUS:  step_samplers = 5'b00101;
      CAL_MINUS: step_samplers = 5'b01010;
      CAL_ERROR: step_samplers = 5'b10000;
      default:   step_samplers = 5'b00000;
    endcase

  // A new step's searches start only when its own sel_force has reached the word (three clocks
  // through the sequencer's flop, the output flop and the word register) and TRIM_SETTLE has
  // passed for the lane. The judges drop whatever they were counting until then, so a strobe from a step that
  // timed out can't be taken as the next sampler's first bit.
  localparam logic [8:0] SELECT_WORDS = 9'd3;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      pending <= '0;
      quiet <= '0;
    end else if (step_start) begin
      pending <= step_samplers;
      quiet <= {1'b0, trim_settle} + SELECT_WORDS;
    end else if (step_timeout) begin
      pending <= '0;
      quiet <= '0;
    end else if (quiet != 0)
      quiet <= quiet - 9'd1;
    else
      pending <= '0;

  assign search_start = (quiet == 0) ? pending : 5'b00000;
  assign judges_held = step_start || quiet != 0;

  // Forced samplers: the even phase on branches 0 to 3, the odd phase on 4 to 7.
  trim_judge #(.WIDTH(32)) even_vote (
    .clk(clk_word), .rst_n, .trial(search_trial[EP] | search_trial[EM]), .hold(judges_held), .bits(word_in[31:0]),
    .settle_words(trim_settle), .judge_words(trim_words), .judge(even_judge), .high(even_high),
    .lopsided(even_lopsided)
  );
  trim_judge #(.WIDTH(32)) odd_vote (
    .clk(clk_word), .rst_n, .trial(search_trial[OP] | search_trial[OM]), .hold(judges_held), .bits(word_in[63:32]),
    .settle_words(trim_settle), .judge_words(trim_words), .judge(odd_judge), .high(odd_high),
    .lopsided(odd_lopsided)
  );
  trim_judge #(.WIDTH(8)) error_vote (
    .clk(clk_word), .rst_n, .trial(search_trial[ER]), .hold(judges_held), .bits(err_in),
    .settle_words(trim_settle), .judge_words(trim_words), .judge(error_judge), .high(error_high),
    .lopsided(error_lopsided)
  );

  assign search_judge = {error_judge, odd_judge, odd_judge, even_judge, even_judge} & searching;
  assign search_high = {error_high, odd_high, odd_high, even_high, even_high};
  assign search_lopsided = {error_lopsided, odd_lopsided, odd_lopsided, even_lopsided, even_lopsided};

  for (genvar sampler = 0; sampler < 5; sampler++) begin : trim
    trim_search search (
      .clk(clk_word), .rst_n, .start(search_start[sampler]), .judge(search_judge[sampler]),
      .high(search_high[sampler]), .lopsided(search_lopsided[sampler]), .code(search_code[sampler]),
      .trial(search_trial[sampler]),
      .done(search_done[sampler]), .railed(search_railed[sampler])
    );

    // A step time-out leaves mid-scale, the defined code of a failed trim. A railed search keeps its end code.
    always_ff @(posedge clk_word or negedge rst_n)
      if (!rst_n) begin
        searching[sampler] <= 1'b0;
        railed[sampler] <= 1'b0;
        trim_base[sampler] <= igura_pkg::MID_SCALE;
      end else if (search_start[sampler]) begin
        searching[sampler] <= 1'b1;
        railed[sampler] <= 1'b0;
      end else if (searching[sampler]) begin
        if (search_done[sampler]) begin
          searching[sampler] <= 1'b0;
          railed[sampler] <= search_railed[sampler];
          trim_base[sampler] <= search_code[sampler];
        end else if (step_timeout) begin
          searching[sampler] <= 1'b0;
          trim_base[sampler] <= igura_pkg::MID_SCALE;
        end
      end else if (step_timeout && pending[sampler])
        trim_base[sampler] <= igura_pkg::MID_SCALE;
  end

  assign step_finished = (state == RC_TUNE) ? rc_finished
                       : (step_samplers != 0 && !step_start && ((searching | pending) & step_samplers) == 0);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)
      cal_timed_out <= 1'b0;
    else if (step_timeout && ended_step != RC_TUNE)
      cal_timed_out <= 1'b1;

  // LMS
  logic [5:0]        lms_dlev, lms_h1, lms_tail;
  logic [8:0]        level11, level10, level00;
  logic signed [3:0] error_trim;
  logic signed [9:0] offset_adjust;
  logic [1:0]        dwell_class;
  logic              lms_railed;

  lms training (
    .clk(clk_word), .rst_n, .run(train_run), .data(state == DATA), .ordered, .err(err_in),
    .dwell_settle, .dwell_words, .tail_decay,
    .dlev(lms_dlev), .h1(lms_h1), .tail(lms_tail), .level11, .level10, .level00,
    .error_trim, .offset_adjust, .dwell_class, .dwell_done, .railed(lms_railed)
  );

  // CODE OUTPUTS
  // The common offset learned through L11 and L00 is the CTLE's own, which cal_zero hides from
  // the calibration, so it is added to the four data samplers. The error sampler's trim takes
  // the fine part of the level under training instead.
  logic [5:0] live_trim [5];

  for (genvar sampler = 0; sampler < 5; sampler++) begin : applied
    logic [5:0] base;
    assign base = searching[sampler] ? search_code[sampler] : trim_base[sampler];
    if (sampler == ER) begin : error_sampler
      assign live_trim[sampler] = zero_input ? base : igura_pkg::clamp_code($signed({5'd0, base}) + 11'(error_trim));
    end else begin : data_sampler
      assign live_trim[sampler] = zero_input ? base
                                : igura_pkg::clamp_code($signed({5'd0, base}) + 11'(offset_adjust));
    end
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      rc_code <= igura_pkg::RC_NOMINAL;
      trim_ep <= igura_pkg::MID_SCALE;
      trim_em <= igura_pkg::MID_SCALE;
      trim_op <= igura_pkg::MID_SCALE;
      trim_om <= igura_pkg::MID_SCALE;
      trim_er <= igura_pkg::MID_SCALE;
      h1 <= igura_pkg::MID_SCALE;
      tail <= '0;
      dlev <= igura_pkg::MID_SCALE;
      sel_force <= 2'b00;
      cal_zero <= 1'b0;
      bias_en <= 1'b1;
    end else begin
      rc_code <= override[0] ? rc_set : rc_applied;
      trim_ep <= override[1] ? trim_set[EP] : live_trim[EP];
      trim_em <= override[2] ? trim_set[EM] : live_trim[EM];
      trim_op <= override[3] ? trim_set[OP] : live_trim[OP];
      trim_om <= override[4] ? trim_set[OM] : live_trim[OM];
      trim_er <= override[5] ? trim_set[ER] : live_trim[ER];
      h1 <= override[6] ? h1_set : zero_input ? igura_pkg::MID_SCALE : lms_h1;
      tail <= override[7] ? tail_set : zero_input ? 6'd0 : lms_tail;
      dlev <= override[8] ? dlev_set : zero_input ? igura_pkg::MID_SCALE : lms_dlev;
      sel_force <= force_select;
      cal_zero <= zero_input;
      bias_en <= bias_on;
    end

  // PRBS CHECKERS
  logic [15:0] prbs7_errors, prbs31_errors;
  logic        prbs7_locked, prbs31_locked;
  logic        checking;

  retimer host_word (.clk(clk_word), .rst_n(reset_n), .ordered, .word128, .word128_valid, .clk_half);

  assign checking = word128_valid && state == DATA;

  prbs_checker #(.LENGTH(7), .TAP(6)) prbs7 (
    .clk(clk_word), .rst_n, .enable(checking), .unlock(state != DATA), .data(word128), .clear(clear_prbs7),
    .errors(prbs7_errors), .locked(prbs7_locked)
  );
  prbs_checker #(.LENGTH(31), .TAP(28)) prbs31 (
    .clk(clk_word), .rst_n, .enable(checking), .unlock(state != DATA), .data(word128), .clear(clear_prbs31),
    .errors(prbs31_errors), .locked(prbs31_locked)
  );

  // STATUS AND READ-BACK
  assign status = {rc_busy, prbs31_locked, prbs7_locked, state == IDLE, trained, lms_railed,
                   cal_timed_out, railed, rc_status[3], rc_status[2], rc_status[1], rc_status[0]};

  // The read data is registered, so the port is driven from flops and the 40-way mux sits between
  // the host's address and those flops. reg_rdata holds, from each edge, the register addressed
  // before that edge as it was before it.
  logic [63:0][15:0] readable;

  always_comb begin
    readable = '0;
    readable[6'h00] = status;
    readable[6'h01] = {12'd0, state};
    readable[6'h02] = {8'd0, trim_settle};
    readable[6'h03] = {8'd0, trim_words};
    readable[6'h04] = {8'd0, dwell_settle};
    readable[6'h05] = {8'd0, dwell_words};
    readable[6'h06] = train_dwells;
    readable[6'h07] = {8'd0, tail_decay};
    readable[6'h08] = bias_settle;
    readable[6'h09] = rc_timeout;
    readable[6'h0A] = cal_timeout;
    readable[6'h10] = {12'd0, rc_code};
    readable[6'h11] = {10'd0, trim_ep};
    readable[6'h12] = {10'd0, trim_em};
    readable[6'h13] = {10'd0, trim_op};
    readable[6'h14] = {10'd0, trim_om};
    readable[6'h15] = {10'd0, trim_er};
    readable[6'h16] = {10'd0, h1};
    readable[6'h17] = {10'd0, tail};
    readable[6'h18] = {10'd0, dlev};
    readable[6'h19] = {7'd0, level11};
    readable[6'h1A] = {7'd0, level10};
    readable[6'h1B] = {7'd0, level00};
    readable[6'h1C] = {14'd0, dwell_class};
    readable[6'h1D] = {14'd0, sel_force};
    readable[6'h1E] = {15'd0, cal_zero};
    readable[6'h1F] = {15'd0, bias_en};
    readable[6'h20] = prbs7_errors;
    readable[6'h21] = prbs31_errors;
    readable[6'h30] = {7'd0, override};
    readable[6'h31] = {12'd0, rc_set};
    readable[6'h32] = {10'd0, trim_set[EP]};
    readable[6'h33] = {10'd0, trim_set[EM]};
    readable[6'h34] = {10'd0, trim_set[OP]};
    readable[6'h35] = {10'd0, trim_set[OM]};
    readable[6'h36] = {10'd0, trim_set[ER]};
    readable[6'h37] = {10'd0, h1_set};
    readable[6'h38] = {10'd0, tail_set};
    readable[6'h39] = {10'd0, dlev_set};
  end

  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n)
      reg_rdata <= '0;
    else
      reg_rdata <= (reg_addr[7:6] == 2'b00) ? readable[reg_addr[5:0]] : 16'd0;

endmodule
