// Bring-up sequencer on reg_clk, from the clock wait to ready or to an error with its cause.
`timescale 1ps / 1ps

module sequencer #(
    parameter int unsigned CLOCK_WAIT_LIMIT = 1024
) (
    input  logic                          reg_clk,
    input  logic                          rst_n,

    input  logic                          clock_running,
    input  logic                          clock_stopped,
    input  logic                          start,
    input  logic [15:0]                   search_wait,
    input  logic [15:0]                   start_timeout,
    input  logic [7:0]                    offset_bound,

    // calibration handshake, results in reg_clk registers once done is seen
    output logic                          calibration_request,
    input  logic                          calibration_done,
    input  logic [7:0]                    search_straight,
    input  logic [7:0]                    search_swapped,

    output casel_pkg::sequencer_state_e   state,
    output casel_pkg::cause_e             cause,
    output logic                          codes_loaded,
    output logic                          tx_en,
    output logic                          ready,
    output logic                          error,
    output logic                          dac_saturated
);

  import casel_pkg::*;

  sequencer_state_e state_q;
  sequencer_state_e state_d;
  cause_e           cause_q;
  cause_e           cause_d;
  logic [25:0]      elapsed_q;
  logic [25:0]      calibration_limit;
  logic [25:0]      start_limit;
  logic [7:0]       difference;
  logic             saturated;

  // TIME-OUTS IN REG_CLK CYCLES
  // A calibration takes about 4 (search_wait + 5) reg_clk cycles, so the limit allows twice that.
  assign calibration_limit = 26'({search_wait, 3'd0}) + 26'd128;
  assign start_limit       = {start_timeout, 10'd0};

  // CALIBRATION RESULT
  // Code 0 is never tried, so a trip at code 1 ends its search at 0 like a trip below the DAC's
  // range. The lower rail is therefore flagged one code early.
  assign difference = (search_straight > search_swapped) ? search_straight - search_swapped
                                                         : search_swapped - search_straight;
  assign saturated  = (search_straight == 8'd0) || (search_straight == 8'd255) ||
                      (search_swapped == 8'd0) || (search_swapped == 8'd255);

  // NEXT STATE
  always_comb begin
    state_d = state_q;
    cause_d = cause_q;

    case (state_q)
      StateClockWait: begin
        if (clock_running) begin
          state_d = StateCalibrate;
        end else if (elapsed_q >= 26'(CLOCK_WAIT_LIMIT)) begin
          state_d = StateError;
          cause_d = CauseNoClock;
        end
      end

      StateCalibrate: begin
        if (clock_stopped) begin
          state_d = StateError;
          cause_d = CauseNoClock;
        end else if (calibration_done) begin
          if (difference > offset_bound) begin
            state_d = StateError;
            cause_d = CauseDetector;
          end else if (saturated) begin
            state_d = StateError;
            cause_d = CauseDacSaturated;
          end else begin
            state_d = StateStartWait;
          end
        end else if (elapsed_q >= calibration_limit) begin
          state_d = StateError;
          cause_d = CauseCalibrationTimeout;
        end
      end

      StateStartWait: begin
        if (clock_stopped) begin
          state_d = StateError;
          cause_d = CauseNoClock;
        end else if (start) begin
          state_d = StateLoad;
        end else if (elapsed_q >= start_limit) begin
          state_d = StateError;
          cause_d = CauseStartTimeout;
        end
      end

      StateLoad, StateEnable, StateReady: begin
        if (clock_stopped) begin
          state_d = StateError;
          cause_d = CauseNoClock;
        end else if (state_q == StateLoad) begin
          state_d = StateEnable;
        end else if (state_q == StateEnable) begin
          state_d = StateReady;
        end
      end

      default: ;
    endcase
  end

  // STATE AND OUTPUTS
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      state_q             <= StateClockWait;
      cause_q             <= CauseNone;
      elapsed_q           <= '0;
      calibration_request <= 1'b0;
      codes_loaded        <= 1'b0;
      tx_en               <= 1'b0;
      ready               <= 1'b0;
      error               <= 1'b0;
      dac_saturated       <= 1'b0;
    end else begin
      state_q   <= state_d;
      cause_q   <= cause_d;
      elapsed_q <= (state_d != state_q) ? '0 : elapsed_q + 26'd1;

      if (state_d == StateCalibrate) calibration_request <= 1'b1;
      if (state_q == StateCalibrate && calibration_done && saturated) dac_saturated <= 1'b1;
      if (state_d == StateLoad) codes_loaded <= 1'b1;
      if (state_d == StateEnable) tx_en <= 1'b1;
      if (state_d == StateReady) ready <= 1'b1;

      if (state_d == StateError) begin
        tx_en <= 1'b0;
        ready <= 1'b0;
        error <= 1'b1;
      end
    end
  end

  assign state = state_q;
  assign cause = cause_q;

endmodule
