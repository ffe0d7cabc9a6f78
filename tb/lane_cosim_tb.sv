// Self-checking Icarus bench of the lane's co-simulation top, PRBS7 from the first load edge.
`timescale 1ps / 1ps

module lane_cosim_tb;

  localparam int PERIOD320 = 3125;
  localparam int RESET_DELAY = 100;    // rst_lane_n rises this long after the first clk320 edge
  localparam int DIVIDER_DELAY = 180;  // clk160 rises this long after clk320, as from the divider
  localparam int HALVES = 12;

  // First 14 bits from seed 7'h7f in send order, 1111111 then 0000001, bit 0 first.
  localparam logic [13:0] KNOWN_START = 14'b10000001111111;

  logic        clk320 = 1'b0;
  logic        clk160 = 1'b0;
  logic        clocks_on = 1'b0;
  logic        rst_n = 1'b0;
  logic        rst_lane_n = 1'b0;
  logic [24:0] word50_upper;
  logic [24:0] word50_lower;
  logic [49:0] word50;

  int errors = 0;
  int bits_checked = 0;

  casel_lane_cosim dut (
      .clk160      (clk160),
      .clk320      (clk320),
      .rst_n       (rst_n),
      .rst_lane_n  (rst_lane_n),
      .word50_upper(word50_upper),
      .word50_lower(word50_lower)
  );

  assign word50 = {word50_upper, word50_lower};

  // CLOCKS AND RESET CHAIN
  // clk320 only starts once the dividers above it leave reset, rst_lane_n follows its first
  // edge, and the divide-by-2 counts from the next one.
  always begin
    wait (clocks_on);
    #(PERIOD320 / 2) clk320 = ~clk320;
  end

  always @(posedge clk320) begin
    if (!rst_lane_n) rst_lane_n <= #(RESET_DELAY) 1'b1;
    else clk160 <= #(DIVIDER_DELAY) ~clk160;
  end

  // REFERENCE SEQUENCE
  // A bit-serial Fibonacci register, written apart from the word-wide generator.
  logic [6:0] reference_state = 7'h7f;

  function automatic logic reference_bit();
    logic bit_out;
    bit_out = reference_state[6];
    reference_state = {reference_state[5:0], reference_state[6] ^ reference_state[5]};
    return bit_out;
  endfunction

  // CHECKS AT EACH LOAD EDGE
  logic [49:0] loaded;
  logic [49:0] expected;

  initial begin
    #1000 rst_n = 1'b1;
    #2000 clocks_on = 1'b1;

    // The release edge loads the reset half, the lower half of the first word, and the next
    // edge loads it again before the first launch arrives.
    @(posedge clk320);
    loaded = word50;
    for (int k = 0; k < 50; k++) expected[k] = reference_bit();
    if (loaded !== expected) begin
      $display("FAIL release edge loads %h, expected the first PRBS7 half %h", loaded, expected);
      errors++;
    end
    reference_state = 7'h7f;

    for (int half = 0; half < HALVES; half++) begin
      @(posedge clk320);
      loaded = word50;
      if ($isunknown(loaded)) begin
        $display("FAIL unknown bits in half %0d", half);
        errors++;
      end

      #100;
      if (word50 !== loaded) begin
        $display("FAIL word50 changed within 100 ps of the load edge in half %0d", half);
        errors++;
      end

      for (int k = 0; k < 50; k++) expected[k] = reference_bit();
      for (int k = 0; k < 50; k++) begin
        if (loaded[k] !== expected[k]) errors++;
      end
      bits_checked += 50;

      if (half == 0 && loaded[13:0] !== KNOWN_START) begin
        $display("FAIL first 14 bits %b, expected %b (bit 0 on the right)", loaded[13:0], KNOWN_START);
        errors++;
      end
    end

    $display("bits_checked %0d", bits_checked);
    $display("errors %0d", errors);
    if (errors == 0) $display("PASS");
    else $display("FAIL");
    $finish;
  end

endmodule
