// 8b/10b encoder for ten characters a word, with K28.5 idle and the running disparity kept.
`timescale 1ps / 1ps

module encoder_8b10b (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        valid,
    input  logic [79:0] data,
    input  logic [9:0]  k,
    output logic [99:0] word
);

  import casel_pkg::*;

  localparam logic [7:0] K28_5 = 8'hbc;

  logic        disparity_q;  // 1 for RD+
  logic [7:0]  character_data [10];
  logic [9:0]  character_k;
  logic [9:0]  flips;
  logic [10:0] disparity;    // disparity[c] is the RD that character c starts from

  for (genvar c = 0; c < 10; c++) begin : g_character
    logic [9:0] code;

    // IDLE FILL
    assign character_data[c] = valid ? data[8*c+:8] : K28_5;
    assign character_k[c]    = valid ? k[c] : 1'b1;

    // RUNNING DISPARITY
    // Each character keeps or flips the disparity whatever it starts from, so the RD ahead of
    // every character is a prefix XOR of the flips before it. Each prefix is its own XOR tree,
    // because a ripple through the ten characters does not fit a clk160 cycle at slow.
    assign flips[c]       = flips_disparity(character_data[c], character_k[c]);
    assign disparity[c+1] = disparity_q ^ (^flips[c:0]);

    // CODE PLACEMENT
    // Bit a of character c goes to word bit 10c, the first of that character on the line.
    assign code = encode_character(character_data[c], character_k[c], disparity[c]);
    for (genvar j = 0; j < 10; j++) begin : g_bit
      assign word[10*c+j] = code[9-j];
    end
  end

  assign disparity[0] = disparity_q;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) disparity_q <= 1'b0;
    else if (enable) disparity_q <= disparity[10];
  end

endmodule
