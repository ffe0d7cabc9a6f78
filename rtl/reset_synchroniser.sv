// Reset synchroniser, asserted at once and released on the second clock edge.
`timescale 1ps / 1ps

module reset_synchroniser (
    input  logic clk,
    input  logic rst_n,
    output logic rst_synchronised_n
);

  logic first_q;
  logic second_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      first_q  <= 1'b0;
      second_q <= 1'b0;
    end else begin
      first_q  <= 1'b1;
      second_q <= first_q;
    end
  end

  assign rst_synchronised_n = second_q;

endmodule
