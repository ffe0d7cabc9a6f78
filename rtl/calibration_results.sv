// Duty-cycle loop results held in reg_clk registers, loaded once calibration done has crossed.
`timescale 1ps / 1ps

module calibration_results (
    input  logic       reg_clk,
    input  logic       rst_n,
    input  logic       calibration_done,   // through its two-flop synchroniser
    input  logic [7:0] dcc_code,
    input  logic [7:0] search_straight,
    input  logic [7:0] search_swapped,
    output logic       loaded,
    output logic [7:0] dcc_final,
    output logic [7:0] straight_final,
    output logic [7:0] swapped_final
);

  // The codes come from clk160 unsynchronised. They stop on the clk160 edge that raises done,
  // two reg_clk edges before these registers take them, and the constraints bound the path to
  // less than that. The registers load once and clear when done falls with a lane reset, so a
  // code that moves after done is never sampled.
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      loaded         <= 1'b0;
      dcc_final      <= '0;
      straight_final <= '0;
      swapped_final  <= '0;
    end else if (!calibration_done) begin
      loaded         <= 1'b0;
      dcc_final      <= '0;
      straight_final <= '0;
      swapped_final  <= '0;
    end else if (!loaded) begin
      loaded         <= 1'b1;
      dcc_final      <= dcc_code;
      straight_final <= search_straight;
      swapped_final  <= search_swapped;
    end
  end

endmodule
