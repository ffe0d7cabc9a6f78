// Gearbox from a 100-bit word on clk160 to two 50-bit halves on clk320, lower half first.
`timescale 1ps / 1ps

module gearbox #(
    parameter int CLOCK_TO_OUTPUT = 150,
    parameter logic [49:0] RESET_HALF = '0
) (
    input  logic        clk320,
    input  logic        rst_n,
    input  logic [99:0] word,
    input  logic        word_toggle,
    output logic [49:0] word50
);

  logic        seen_toggle_q;
  logic [49:0] word50_q;

  // HALF SELECT
  // A changed toggle marks a new word, whose lower half goes out first. clk160 rises just
  // after clk320, so the toggle and word are sampled one clk320 period after they change.
  always_ff @(posedge clk320 or negedge rst_n) begin
    if (!rst_n) begin
      seen_toggle_q <= 1'b0;
      word50_q      <= RESET_HALF;
    end else if (word_toggle != seen_toggle_q) begin
      seen_toggle_q <= word_toggle;
      word50_q      <= word[49:0];
    end else begin
      word50_q <= word[99:50];
    end
  end

  // The delay models the output register's clock-to-output, so that the TSPC load at the
  // same clk320 edge holds the previous half. Synthesis ignores it.
  assign #(CLOCK_TO_OUTPUT) word50 = word50_q;

endmodule
