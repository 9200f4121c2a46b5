// Start-up sequence of the lane: RC tuning, offset calibration, LMS training, then data and idle.
`timescale 1ns / 1ps
module sequencer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        idle_request,
  input  logic        step_finished,  // the running tuning or calibration step is done
  input  logic        dwell_done,
  input  logic [15:0] rc_timeout,
  input  logic [15:0] cal_timeout,
  input  logic [15:0] train_dwells,
  input  logic [15:0] bias_settle,
  output logic [3:0]  state,
  output logic        step_start,
  output logic        step_timeout,
  output logic [3:0]  ended_step,     // the step that step_timeout belongs to
  output logic        trained,
  output logic        train_run,
  output logic        bias_en,
  output logic        cal_zero,
  output logic [1:0]  sel_force
);

  typedef enum logic [3:0] {
    START     = 4'd0,
    RC_TUNE   = 4'd1,
    CAL_PLUS  = 4'd2,
    CAL_MINUS = 4'd3,
    CAL_ERROR = 4'd4,
    TRAIN     = 4'd5,
    DATA      = 4'd6,
    IDLE      = 4'd7,
    WAKE      = 4'd8
  } state_t;

  state_t      current;
  state_t      resume;     // where a wake from idle goes
  logic [15:0] count;
  logic [15:0] dwells;     // the dwell in progress, counted from 1

  function automatic state_t following(input state_t step);
    case (step)
      RC_TUNE:   following = CAL_PLUS;
      CAL_PLUS:  following = CAL_MINUS;
      CAL_MINUS: following = CAL_ERROR;
      CAL_ERROR: following = TRAIN;
      default:   following = DATA;
    endcase
  endfunction

  assign state = current;
  assign train_run = (current == TRAIN);
  assign bias_en = (current != IDLE);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      current <= START;
      resume <= START;
      count <= '0;
      dwells <= 16'd1;
      step_start <= 1'b0;
      step_timeout <= 1'b0;
      ended_step <= START;
      trained <= 1'b0;
      cal_zero <= 1'b0;
      sel_force <= 2'b00;
    end else begin
      step_start <= 1'b0;
      step_timeout <= 1'b0;
      case (current)
        START: begin
          current <= RC_TUNE;
          step_start <= 1'b1;
          count <= '0;
        end

        // TUNING AND CALIBRATION
        // An idle request waits for the running step to end, so no code is left half searched.
        // A time-out written below the running count ends the step at once.
        RC_TUNE, CAL_PLUS, CAL_MINUS, CAL_ERROR: begin
          if (step_finished || count >= ((current == RC_TUNE) ? rc_timeout : cal_timeout)) begin
            step_timeout <= !step_finished;
            ended_step <= current;
            count <= '0;
            dwells <= 16'd1;
            if (idle_request) begin
              current <= IDLE;
              resume <= following(current);
            end else begin
              current <= following(current);
              step_start <= 1'b1;
            end
          end else
            count <= count + 16'd1;
        end

        // TRAINING
        // An idle request is taken at the end of a dwell, and training starts its count again after wake.
        TRAIN: begin
          if (dwell_done) begin
            if (dwells >= train_dwells) begin
              trained <= 1'b1;
              resume <= DATA;
              if (idle_request)
                current <= IDLE;
              else
                current <= DATA;
            end else if (idle_request) begin
              current <= IDLE;
              resume <= TRAIN;
              dwells <= 16'd1;
            end else
              dwells <= dwells + 16'd1;
          end
        end

        DATA:
          if (idle_request) begin
            current <= IDLE;
            resume <= DATA;
          end

        // IDLE AND WAKE
        IDLE:
          if (!idle_request) begin
            current <= WAKE;
            count <= '0;
          end

        WAKE:
          if (count >= bias_settle) begin
            current <= resume;
            count <= '0;
            step_start <= (resume != DATA);
          end else
            count <= count + 16'd1;

        default: current <= START;
      endcase

      // STEP OUTPUTS
      case (current)
        CAL_PLUS:  begin cal_zero <= 1'b1; sel_force <= 2'b01; end
        CAL_MINUS: begin cal_zero <= 1'b1; sel_force <= 2'b10; end
        CAL_ERROR: begin cal_zero <= 1'b1; sel_force <= 2'b00; end
        TRAIN, DATA: begin cal_zero <= 1'b0; sel_force <= 2'b00; end
        default: ;
      endcase
    end

endmodule
