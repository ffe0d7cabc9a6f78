// Co-simulation top of the logic for the transistor lane, with the host side idle.
`timescale 1ps / 1ps

module casel_lane_cosim (
    input  logic        clk160,
    input  logic        clk320,
    input  logic        rst_n,
    input  logic        rst_lane_n,
    output logic [24:0] word50_upper,
    output logic [24:0] word50_lower
);

  // The Icarus shim of d_cosim sets every input before the always blocks wait on it, so a
  // reset held low from time zero gives no falling edge. Both resets are therefore seen as
  // high for the first picosecond.
  logic settled = 1'b0;
  initial #1 settled = 1'b1;

  logic rst_seen_n;
  logic rst_lane_seen_n;
  logic reg_clk;

  assign rst_seen_n      = settled ? rst_n : 1'b1;
  assign rst_lane_seen_n = settled ? rst_lane_n : 1'b1;
  assign reg_clk         = 1'b0;

  // The shim carries at most 32 bits a port, so word50 leaves as two 25-bit ports, each
  // mapped to the bridge most significant bit first.
  casel_logic logic_under_test (
      .clk160       (clk160),
      .clk320       (clk320),
      .rst_n        (rst_seen_n),
      .rst_lane_n   (rst_lane_seen_n),
      .reg_clk      (reg_clk),
      .tx_valid     (1'b0),
      .tx_data      ('0),
      .tx_k         ('0),
      .rx_data      ('0),
      .reg_addr     ('0),
      .reg_wdata    ('0),
      .reg_we       (1'b0),
      .reg_re       (1'b0),
      .reg_rdata    (),
      .word50       ({word50_upper, word50_lower}),
      .ffe_pre      (),
      .ffe_post     (),
      .dcc_code     (),
      .dcd_strobe   (),
      .dcd_swap     (),
      .dcd_decision (1'b0),
      .tx_en        (),
      .ready        (),
      .error        (),
      .dac_saturated()
  );

endmodule
