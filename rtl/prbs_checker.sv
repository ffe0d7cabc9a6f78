// PRBS7 and PRBS15 checker for a 100-bit receive word, which locks and then counts bit errors.
`timescale 1ps / 1ps

module prbs_checker #(
    parameter int unsigned LOSS_LIMIT = 25
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        prbs15,
    input  logic        clear,
    input  logic [99:0] rx_data,
    output logic        locked,
    output logic [15:0] error_count
);

  import casel_pkg::*;

  logic [14:0]     reference_q;     // last bits before the coming word, oldest in bit 0
  logic            prbs15_q;
  logic            comparing_q;
  logic [9:0][3:0] group_errors_q;  // errors in bits 10g to 10g+9 of the last word compared
  logic [114:0]    stream7;
  logic [114:0]    stream15;
  logic [99:0]     expected;
  logic [14:0]     reference_d;
  logic [14:0]     seed;
  logic            consistent;
  logic [99:0]     broken7;
  logic [99:0]     broken15;
  logic [99:0]     mismatch;
  logic [9:0][3:0] group_errors;
  logic [6:0]      word_errors;
  logic [16:0]     count_sum;

  // EXPECTED WORD
  // Once locked the reference runs free, so a received error does not seed later ones.
  assign stream7  = prbs_stream(15'(reference_q[6:0]), 7);
  assign stream15 = prbs_stream(reference_q, 15);

  assign expected    = prbs15_q ? stream15[114:15] : stream7[106:7];
  assign reference_d = prbs15_q ? stream15[114:100] : 15'(stream7[106:100]);

  // HUNTING
  // A word that keeps the recurrence everywhere and is not all zeros seeds the reference.
  for (genvar i = 0; i < 100; i++) begin : g_recurrence
    if (i < 7) begin : g_start7
      assign broken7[i] = 1'b0;
    end else begin : g_follow7
      assign broken7[i] = rx_data[i] ^ rx_data[i-7] ^ rx_data[i-6];
    end
    if (i < 15) begin : g_start15
      assign broken15[i] = 1'b0;
    end else begin : g_follow15
      assign broken15[i] = rx_data[i] ^ rx_data[i-15] ^ rx_data[i-14];
    end
  end

  assign seed       = prbs15_q ? rx_data[99:85] : 15'(rx_data[99:93]);
  assign consistent = (prbs15_q ? ~|broken15 : ~|broken7) && (seed != '0);

  // ERROR COUNT
  // Each group of ten bits is counted ahead of its register, so that the sum of a word, its loss
  // test and the saturating count fit in one clk160 cycle at slow.
  assign mismatch = rx_data ^ expected;

  always_comb begin
    for (int g = 0; g < 10; g++) begin
      group_errors[g] = '0;
      for (int i = 0; i < 10; i++) group_errors[g] = group_errors[g] + 4'(mismatch[10*g+i]);
    end
    word_errors = '0;
    for (int g = 0; g < 10; g++) word_errors = word_errors + 7'(group_errors_q[g]);
  end

  assign count_sum = 17'(error_count) + 17'(word_errors);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prbs15_q       <= 1'b0;
      reference_q    <= '0;
      comparing_q    <= 1'b0;
      group_errors_q <= '0;
      locked         <= 1'b0;
      error_count    <= '0;
    end else if (clear || prbs15 != prbs15_q) begin
      prbs15_q       <= prbs15;
      comparing_q    <= 1'b0;
      group_errors_q <= '0;
      locked         <= 1'b0;
      error_count    <= '0;
    end else if (!comparing_q) begin
      group_errors_q <= '0;
      if (consistent) begin
        reference_q <= seed;
        comparing_q <= 1'b1;
      end
    end else begin
      reference_q    <= reference_d;
      group_errors_q <= group_errors;
      locked         <= 1'b1;

      // The count of a word lands one clock later, so a lost lock shows in the word after it.
      error_count <= count_sum[16] ? 16'hffff : count_sum[15:0];
      if (word_errors > 7'(LOSS_LIMIT)) begin
        comparing_q    <= 1'b0;
        locked         <= 1'b0;
        group_errors_q <= '0;
      end
    end
  end

endmodule
