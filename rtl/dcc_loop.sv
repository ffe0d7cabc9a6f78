// Duty-cycle loop, two interleaved 8-step searches of dcc_code with the detector straight and swapped.
`timescale 1ps / 1ps

module dcc_loop #(
    parameter int unsigned STROBE_CYCLES = 4
) (
    input  logic        clk160,
    input  logic        rst_lane_n,
    input  logic        start,
    input  logic [15:0] search_wait,
    input  logic        decision,         // already synchronised to clk160
    output logic [7:0]  dcc_code,
    output logic        dcd_strobe,
    output logic        dcd_swap,
    output logic        done,
    output logic [7:0]  search_straight,
    output logic [7:0]  search_swapped
);

  import casel_pkg::*;

  typedef enum logic [1:0] {
    LoopIdle   = 2'd0,
    LoopSettle = 2'd1,
    LoopStrobe = 2'd2,
    LoopDone   = 2'd3
  } loop_state_e;

  loop_state_e state_q;
  logic [2:0]  bit_q;          // code bit under trial
  logic [15:0] count_q;
  logic [7:0]  straight_q;
  logic [7:0]  swapped_q;
  logic        longer_high;
  logic [7:0]  trial_bit;
  logic [7:0]  next_bit;
  logic [7:0]  updated;
  logic [9:0]  sum;
  logic [8:0]  balance;

  // DECISION
  // With the inputs swapped a one means that the high half is the shorter, so the swap is
  // undone here. A longer high half means the code is above the trip point.
  assign longer_high = decision ^ dcd_swap;
  assign trial_bit   = 8'd1 << bit_q;
  assign next_bit    = (bit_q == 3'd0) ? 8'd0 : 8'd1 << (bit_q - 3'd1);

  always_comb begin
    updated = dcd_swap ? swapped_q : straight_q;
    if (longer_high) updated = updated & ~trial_bit;
    updated = updated | next_bit;
  end

  // BALANCE
  // Each search ends on the last code below its trip, so the balance is (a + b + 1)/2, rounded
  // half up. The sum takes ten bits, because a = b = 255 gives 512. That rounds to 256, which the
  // DAC does not have, so the code is held at 255.
  assign sum     = 10'(straight_q) + 10'(swapped_q) + 10'd2;
  assign balance = sum[9:1];

  always_ff @(posedge clk160 or negedge rst_lane_n) begin
    if (!rst_lane_n) begin
      state_q    <= LoopIdle;
      bit_q      <= 3'd7;
      count_q    <= '0;
      straight_q <= 8'h80;
      swapped_q  <= 8'h80;
      dcc_code   <= DccCodeBalanced;
      dcd_strobe <= 1'b0;
      dcd_swap   <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state_q)
        LoopIdle: begin
          if (start) begin
            state_q  <= LoopSettle;
            count_q  <= search_wait;
            dcc_code <= straight_q;
          end
        end

        // The DAC holds the code of the search whose decision comes next while the detector's
        // RC average settles.
        LoopSettle: begin
          if (count_q == 16'd0) begin
            state_q    <= LoopStrobe;
            count_q    <= 16'(STROBE_CYCLES - 1);
            dcd_strobe <= 1'b1;
          end else begin
            count_q <= count_q - 16'd1;
          end
        end

        LoopStrobe: begin
          if (count_q == 16'd0) begin
            dcd_strobe <= 1'b0;
            if (dcd_swap) swapped_q <= updated;
            else straight_q <= updated;

            if (dcd_swap && bit_q == 3'd0) begin
              state_q <= LoopDone;
            end else begin
              state_q  <= LoopSettle;
              count_q  <= search_wait;
              dcd_swap <= ~dcd_swap;
              dcc_code <= dcd_swap ? straight_q : swapped_q;
              if (dcd_swap) bit_q <= bit_q - 3'd1;
            end
          end else begin
            count_q <= count_q - 16'd1;
          end
        end

        LoopDone: begin
          dcd_swap <= 1'b0;
          dcc_code <= balance[8] ? 8'd255 : balance[7:0];
          done     <= 1'b1;
        end

        default: state_q <= LoopIdle;
      endcase
    end
  end

  assign search_straight = straight_q;
  assign search_swapped  = swapped_q;

endmodule
