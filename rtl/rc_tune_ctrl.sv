// Successive-approximation search of the tail capacitor code against the rc_tune replica.
`timescale 1ns / 1ps
module rc_tune_ctrl #(
  parameter int RESET_CYCLES     = 8,
  parameter int INTEGRATE_CYCLES = 4,
  parameter int SETTLE_CYCLES    = 3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,         // one-cycle pulse
  input  logic       rc_cmp,        // held level above the selected tap
  output logic       rc_reset,      // precharge of the integrating capacitor
  output logic       rc_integrate,  // replica current into the capacitor
  output logic [4:0] rc_tap,        // ladder tap: 0 low flag, k threshold below code k, 16 high flag
  output logic [3:0] rc_code,
  output logic       busy,
  output logic       done,
  output logic       flag_high,     // level above tap 16: RC below the code range, code 1111
  output logic       flag_low       // level below tap 0: RC above the code range, code 0000
);

  localparam logic [4:0] TAP_FLAG_LOW  = 5'd0;
  localparam logic [4:0] TAP_FLAG_HIGH = 5'd16;

  typedef enum logic [2:0] {IDLE, RESET, GAP, INTEGRATE, CHECK_HIGH, CHECK_LOW, SEARCH} state_t;

  state_t     state;
  logic [3:0] count;
  logic [3:0] result;
  logic [3:0] bit_under_trial;

  wire        settled = (count == 4'd0);
  wire  [3:0] trial   = result | bit_under_trial;

  // SEARCH
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      count           <= '0;
      result          <= '0;
      bit_under_trial <= '0;
      rc_reset        <= 1'b0;
      rc_integrate    <= 1'b0;
      rc_tap          <= TAP_FLAG_HIGH;
      rc_code         <= 4'b1000;
      busy            <= 1'b0;
      done            <= 1'b0;
      flag_high       <= 1'b0;
      flag_low        <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!settled)
        count <= count - 4'd1;

      case (state)
        IDLE: if (start) begin
          state     <= RESET;
          count     <= 4'(RESET_CYCLES - 1);
          rc_reset  <= 1'b1;
          busy      <= 1'b1;
          flag_high <= 1'b0;
          flag_low  <= 1'b0;
        end

        // one idle cycle between precharge and integration, so the two never overlap
        RESET: if (settled) begin
          state    <= GAP;
          rc_reset <= 1'b0;
        end

        GAP: begin
          state        <= INTEGRATE;
          count        <= 4'(INTEGRATE_CYCLES - 1);
          rc_integrate <= 1'b1;
        end

        INTEGRATE: if (settled) begin
          state        <= CHECK_HIGH;
          count        <= 4'(SETTLE_CYCLES - 1);
          rc_integrate <= 1'b0;
          rc_tap       <= TAP_FLAG_HIGH;
        end

        CHECK_HIGH: if (settled) begin
          if (rc_cmp) begin
            state     <= IDLE;
            rc_code   <= 4'b1111;
            flag_high <= 1'b1;
            busy      <= 1'b0;
            done      <= 1'b1;
          end else begin
            state  <= CHECK_LOW;
            count  <= 4'(SETTLE_CYCLES - 1);
            rc_tap <= TAP_FLAG_LOW;
          end
        end

        CHECK_LOW: if (settled) begin
          if (!rc_cmp) begin
            state    <= IDLE;
            rc_code  <= 4'b0000;
            flag_low <= 1'b1;
            busy     <= 1'b0;
            done     <= 1'b1;
          end else begin
            state           <= SEARCH;
            count           <= 4'(SETTLE_CYCLES - 1);
            result          <= '0;
            bit_under_trial <= 4'b1000;
            rc_tap          <= {1'b0, 4'b1000};
          end
        end

        // tap k lies on the threshold between codes k-1 and k, so the trial code is the tap
        SEARCH: if (settled) begin
          if (bit_under_trial == 4'b0001) begin
            state   <= IDLE;
            rc_code <= rc_cmp ? trial : result;
            busy    <= 1'b0;
            done    <= 1'b1;
          end else begin
            count           <= 4'(SETTLE_CYCLES - 1);
            result          <= rc_cmp ? trial : result;
            bit_under_trial <= bit_under_trial >> 1;
            rc_tap          <= {1'b0, (rc_cmp ? trial : result) | (bit_under_trial >> 1)};
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
