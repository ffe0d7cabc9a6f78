// Co-simulation top of the logic for the clock-path bench, with a host on the register bus.
`timescale 1ps / 1ps

module casel_clockpath_cosim (
    input  logic [4:0] bench_in,    // clk160, reg_clk, rst_n, rst_lane_n, dcd_decision
    output logic [9:0] bench_out    // dcc_code[7:0], dcd_strobe, dcd_swap
);

  import casel_pkg::*;

  logic        clk160;
  logic        reg_clk;
  logic        rst_n;
  logic        rst_lane_n;
  logic        dcd_decision;
  logic [7:0]  dcc_code;
  logic        dcd_strobe;
  logic        dcd_swap;
  logic        ready;
  logic        error;
  logic        dac_saturated;
  logic [7:0]  reg_addr;
  logic [15:0] reg_wdata;
  logic        reg_we;
  logic        reg_re;
  logic [15:0] reg_rdata;

  // BRIDGE ORDER
  // The shim maps each vector to the bridge most significant bit first.
  assign {clk160, reg_clk, rst_n, rst_lane_n, dcd_decision} = bench_in;
  assign bench_out = {dcc_code, dcd_strobe, dcd_swap};

  // The Icarus shim sets every input before the always blocks wait on it, so a reset held low
  // from time zero gives no falling edge. Both resets are therefore seen as high for the first
  // picosecond.
  logic settled = 1'b0;
  initial #1 settled = 1'b1;

  casel_logic logic_under_test (
      .clk160       (clk160),
      .clk320       (1'b0),
      .rst_n        (settled ? rst_n : 1'b1),
      .rst_lane_n   (settled ? rst_lane_n : 1'b1),
      .reg_clk      (reg_clk),
      .tx_valid     (1'b0),
      .tx_data      ('0),
      .tx_k         ('0),
      .rx_data      ('0),
      .reg_addr     (reg_addr),
      .reg_wdata    (reg_wdata),
      .reg_we       (reg_we),
      .reg_re       (reg_re),
      .reg_rdata    (reg_rdata),
      .word50       (),
      .ffe_pre      (),
      .ffe_post     (),
      .dcc_code     (dcc_code),
      .dcd_strobe   (dcd_strobe),
      .dcd_swap     (dcd_swap),
      .dcd_decision (dcd_decision),
      .tx_en        (),
      .ready        (ready),
      .error        (error),
      .dac_saturated(dac_saturated)
  );

  // HOST
  // The host writes SEARCH_WAIT (from +search_wait=N) and the start bit once the register block
  // has left reset, so the sequencer goes on to ready as soon as the calibration passes. After
  // ready or error it reads the status and the loop's codes.
  int unsigned search_wait;
  logic [15:0] status;
  logic [15:0] searches;
  logic [15:0] final_code;

  task automatic bus_write(input logic [7:0] address, input logic [15:0] value);
    @(posedge reg_clk);
    reg_addr  <= address;
    reg_wdata <= value;
    reg_we    <= 1'b1;
    @(posedge reg_clk);
    reg_we <= 1'b0;
  endtask

  task automatic bus_read(input logic [7:0] address, output logic [15:0] value);
    @(posedge reg_clk);
    reg_addr <= address;
    reg_re   <= 1'b1;
    @(posedge reg_clk);
    reg_re <= 1'b0;
    @(posedge reg_clk);
    value = reg_rdata;
  endtask

  initial begin
    reg_addr  = '0;
    reg_wdata = '0;
    reg_we    = 1'b0;
    reg_re    = 1'b0;
    wait (settled && rst_n);
    repeat (4) @(posedge reg_clk);
    if ($value$plusargs("search_wait=%d", search_wait)) begin
      bus_write(AddrSearchWait, 16'(search_wait));
      $display("clockpath_logic search_wait %0d written at %0d ps", search_wait, $time);
    end
    bus_write(AddrControl, 16'd1);
    wait (ready || error);
    $display("clockpath_logic finished at %0d ps ready %0d error %0d dac_saturated %0d",
             $time, ready, error, dac_saturated);
    repeat (2) @(posedge reg_clk);
    bus_read(AddrStatus, status);
    bus_read(AddrDccSearches, searches);
    bus_read(AddrDccCode, final_code);
    $display("clockpath_logic status ready %0d error %0d dac_saturated %0d state %0d cause %0d",
             status[0], status[1], status[2], status[6:4], status[11:8]);
    $display("clockpath_logic codes straight %0d swapped %0d final %0d at %0d ps",
             searches[7:0], searches[15:8], final_code[7:0], $time);
  end

  // DECISION TRACE
  // One line a decision, with the code and swap the detector saw. The loop takes the raw
  // decision of the second clk160 edge of the strobe (through its two-flop synchroniser), and
  // steady says whether every edge of the strobe saw the same. The raw decision at the four
  // edges follows, first edge first.
  int unsigned decisions = 0;
  int unsigned samples   = 0;
  logic [7:0]  seen_code;
  logic        seen_swap;
  logic        first;
  logic        taken;
  logic        steady;
  logic [3:0]  seen = '0;
  logic        strobed = 1'b0;

  always @(posedge dcd_strobe) begin
    strobed   = 1'b1;
    seen_code = dcc_code;
    seen_swap = dcd_swap;
    samples   = 0;
    steady    = 1'b1;
  end

  always @(posedge clk160) begin
    if (dcd_strobe) begin
      samples = samples + 1;
      if (samples == 1) first = dcd_decision;
      if (samples == 2) taken = dcd_decision;
      if (dcd_decision != first) steady = 1'b0;
      if (samples <= 4) seen[4 - samples] = dcd_decision;
    end
  end

  always @(negedge dcd_strobe) begin
    if (strobed) begin
      decisions = decisions + 1;
      $display("clockpath_decision %0d time_ps %0d code %0d swap %0d decision %0d steady %0d samples %b",
               decisions, $time, seen_code, seen_swap, taken, steady, seen);
    end
  end

  always @(dcc_code) begin
    if (settled) $display("clockpath_code time_ps %0d code %0d", $time, dcc_code);
  end

endmodule
