// reg_clk watchdog that counts clk160 activity and reports a clock that never starts or stops.
`timescale 1ps / 1ps

module clock_watchdog #(
    parameter int unsigned RUNNING_TICKS = 8,
    parameter int unsigned SILENCE_LIMIT = 32
) (
    input  logic clk160,
    input  logic rst_lane_n,
    input  logic reg_clk,
    input  logic rst_n,
    output logic clock_running,
    output logic clock_stopped
);

  logic [5:0] activity_q;
  logic       activity_synchronised;
  logic       activity_seen_q;
  logic       tick;
  logic [3:0] ticks_q;
  logic [5:0] silence_q;

  // ACTIVITY DIVIDER
  // The top bit toggles every 32 clk160 cycles (200 ns), slow enough for reg_clk to sample
  // even from a host clock of a few MHz.
  always_ff @(posedge clk160 or negedge rst_lane_n) begin
    if (!rst_lane_n) activity_q <= '0;
    else activity_q <= activity_q + 6'd1;
  end

  synchroniser activity_synchroniser (
      .clk               (reg_clk),
      .rst_n             (rst_n),
      .level             (activity_q[5]),
      .level_synchronised(activity_synchronised)
  );

  // TICKS AND SILENCE
  assign tick = (activity_synchronised != activity_seen_q);

  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      activity_seen_q <= 1'b0;
      ticks_q         <= '0;
      silence_q       <= '0;
      clock_running   <= 1'b0;
      clock_stopped   <= 1'b0;
    end else begin
      activity_seen_q <= activity_synchronised;
      if (tick) begin
        silence_q <= '0;
        if (ticks_q != 4'(RUNNING_TICKS)) ticks_q <= ticks_q + 4'd1;
      end else if (silence_q != 6'(SILENCE_LIMIT)) begin
        silence_q <= silence_q + 6'd1;
      end

      if (ticks_q == 4'(RUNNING_TICKS)) clock_running <= 1'b1;
      if (clock_running && silence_q == 6'(SILENCE_LIMIT)) clock_stopped <= 1'b1;
    end
  end

endmodule
