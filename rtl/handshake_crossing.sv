// Handshake that carries a slowly changing value from one clock domain to another.
`timescale 1ps / 1ps

module handshake_crossing #(
    parameter int WIDTH = 8,
    parameter logic [WIDTH-1:0] RESET_VALUE = '0
) (
    input  logic             source_clk,
    input  logic             source_rst_n,
    input  logic [WIDTH-1:0] source_value,
    input  logic             destination_clk,
    input  logic             destination_rst_n,
    output logic [WIDTH-1:0] destination_value
);

  logic [WIDTH-1:0] held_q;
  logic             request_q;
  logic             acknowledge_q;
  logic             request_synchronised;
  logic             acknowledge_synchronised;
  logic [WIDTH-1:0] destination_value_q;

  // SOURCE SIDE
  // held_q only changes while no request is open, so it is steady whenever the destination
  // samples it.
  synchroniser acknowledge_synchroniser (
      .clk               (source_clk),
      .rst_n             (source_rst_n),
      .level             (acknowledge_q),
      .level_synchronised(acknowledge_synchronised)
  );

  always_ff @(posedge source_clk or negedge source_rst_n) begin
    if (!source_rst_n) begin
      held_q    <= RESET_VALUE;
      request_q <= 1'b0;
    end else if (request_q == acknowledge_synchronised && source_value != held_q) begin
      held_q    <= source_value;
      request_q <= ~request_q;
    end
  end

  // DESTINATION SIDE
  synchroniser request_synchroniser (
      .clk               (destination_clk),
      .rst_n             (destination_rst_n),
      .level             (request_q),
      .level_synchronised(request_synchronised)
  );

  always_ff @(posedge destination_clk or negedge destination_rst_n) begin
    if (!destination_rst_n) begin
      destination_value_q <= RESET_VALUE;
      acknowledge_q       <= 1'b0;
    end else if (request_synchronised != acknowledge_q) begin
      destination_value_q <= held_q;
      acknowledge_q       <= request_synchronised;
    end
  end

  assign destination_value = destination_value_q;

endmodule
