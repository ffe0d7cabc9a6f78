// Two-flop synchroniser for a single level entering a clock domain.
`timescale 1ps / 1ps

module synchroniser #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic level,
    output logic level_synchronised
);

  logic first_q;
  logic second_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_q  <= RESET_VALUE;
      second_q <= RESET_VALUE;
    end else begin
      first_q  <= level;
      second_q <= first_q;
    end
  end

  assign level_synchronised = second_q;

endmodule
