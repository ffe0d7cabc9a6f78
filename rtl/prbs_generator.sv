// Word-wide PRBS generator, 100 bits per clock with bit 0 sent first.
`timescale 1ps / 1ps

module prbs_generator #(
    parameter int ORDER = 7,
    parameter logic [14:0] SEED = 15'h007f
) (
    input  logic        clk,
    input  logic        rst_n,
    output logic [99:0] next_word
);

  import casel_pkg::*;

  // The word register outside leaves reset holding the first word, so the state starts one word on.
  localparam logic [114:0] FirstStream = prbs_stream(SEED, ORDER);
  localparam logic [ORDER-1:0] StateReset = ORDER'(FirstStream >> 100);

  logic [ORDER-1:0] state_q;
  logic [114:0]     stream;

  assign stream     = prbs_stream(15'(state_q), ORDER);
  assign next_word  = stream[99:0];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) state_q <= StateReset;
    else state_q <= ORDER'(stream >> 100);
  end

endmodule
