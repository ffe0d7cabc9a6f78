// Word path from the mode's source through the word register and gearbox to word50.
`timescale 1ps / 1ps

module word_path (
    input  logic              clk160,
    input  logic              clk320,
    input  logic              rst_lane_n,
    input  casel_pkg::mode_e  mode,
    input  logic              tx_valid,
    input  logic [99:0]       tx_data,
    input  logic [9:0]        tx_k,
    output logic [49:0]       word50
);

  import casel_pkg::*;

  localparam logic [114:0] Prbs7Start = prbs_stream(15'h007f, 7);

  logic [99:0] prbs7_word;
  logic [99:0] prbs15_word;
  logic [99:0] encoded_word;
  logic        encoding;
  logic [99:0] word_d;
  logic [99:0] word_q;
  logic        word_toggle_q;

  // SOURCES
  prbs_generator #(
      .ORDER(7),
      .SEED (15'h007f)
  ) prbs7 (
      .clk      (clk160),
      .rst_n    (rst_lane_n),
      .next_word(prbs7_word)
  );

  prbs_generator #(
      .ORDER(15),
      .SEED (15'h7fff)
  ) prbs15 (
      .clk      (clk160),
      .rst_n    (rst_lane_n),
      .next_word(prbs15_word)
  );

  assign encoding = (mode == ModeEncoder);

  encoder_8b10b encoder (
      .clk   (clk160),
      .rst_n (rst_lane_n),
      .enable(encoding),
      .valid (tx_valid),
      .data  (tx_data[79:0]),
      .k     (tx_k),
      .word  (encoded_word)
  );

  // WORD REGISTER
  always_comb begin
    case (mode)
      ModePrbs7:   word_d = prbs7_word;
      ModePrbs15:  word_d = prbs15_word;
      ModeEncoder: word_d = encoded_word;
      default:     word_d = tx_data;
    endcase
  end

  // The register leaves reset holding the first PRBS7 word, and the gearbox holds its lower
  // half, so the first load edge after rst_lane_n already carries PRBS7 while clk160 has not
  // yet started.
  always_ff @(posedge clk160 or negedge rst_lane_n) begin
    if (!rst_lane_n) begin
      word_q        <= Prbs7Start[99:0];
      word_toggle_q <= 1'b0;
    end else begin
      word_q        <= word_d;
      word_toggle_q <= ~word_toggle_q;
    end
  end

  gearbox #(
      .RESET_HALF(Prbs7Start[49:0])
  ) halves (
      .clk320     (clk320),
      .rst_n      (rst_lane_n),
      .word       (word_q),
      .word_toggle(word_toggle_q),
      .word50     (word50)
  );

endmodule
