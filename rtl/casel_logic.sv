// Top of the CASEL logic, between the host, the lane and the duty-cycle detector.
`timescale 1ps / 1ps

module casel_logic (
    // clocks and resets
    input  logic        clk160,
    input  logic        clk320,
    input  logic        rst_n,
    input  logic        rst_lane_n,
    input  logic        reg_clk,

    // data on clk160
    input  logic        tx_valid,
    input  logic [99:0] tx_data,
    input  logic [9:0]  tx_k,
    input  logic [99:0] rx_data,

    // register bus on reg_clk
    input  logic [7:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    input  logic        reg_re,
    output logic [15:0] reg_rdata,

    // lane
    output logic [49:0] word50,
    output logic [3:0]  ffe_pre,
    output logic [5:0]  ffe_post,
    output logic [7:0]  dcc_code,
    output logic        dcd_strobe,
    output logic        dcd_swap,
    input  logic        dcd_decision,
    output logic        tx_en,
    output logic        ready,
    output logic        error,
    output logic        dac_saturated
);

  import casel_pkg::*;

  localparam int ControlWidth = 20;

  logic                rst_reg_n;

  // register block
  logic                start;
  mode_e               mode_reg;
  logic                checker_prbs15_reg;
  logic                checker_clear_toggle_reg;
  logic [5:0]          ffe_post_reg;
  logic [3:0]          ffe_pre_reg;
  logic [7:0]          offset_bound;
  logic [15:0]         search_wait_reg;
  logic [15:0]         start_timeout;

  // control in the clk160 domain
  logic [ControlWidth-1:0] control_lane;
  mode_e               mode_lane;
  logic                checker_prbs15_lane;
  logic                checker_clear_toggle_lane;
  logic                checker_clear_seen_q;
  logic [15:0]         search_wait_lane;

  // sequencer and watchdog
  logic                clock_running;
  logic                clock_stopped;
  sequencer_state_e    state;
  cause_e              cause;
  logic                codes_loaded;

  // calibration handshake
  logic                calibration_request;
  logic                calibration_request_lane;
  logic                calibration_done_lane;
  logic                calibration_done;
  logic [7:0]          search_straight;
  logic [7:0]          search_swapped;
  logic                results_loaded;
  logic [7:0]          dcc_final;
  logic [7:0]          straight_final;
  logic [7:0]          swapped_final;

  // duty-cycle loop and checker
  logic                decision_lane;
  logic                checker_locked_lane;
  logic [15:0]         checker_count_lane;
  logic                checker_locked;
  logic [15:0]         checker_count;

  // REG_CLK RESET
  // The register block and watchdog leave reset from the raw rst_n, so a missing ckin, which
  // keeps rst_lane_n low, is still reported.
  reset_synchroniser reg_reset (
      .clk               (reg_clk),
      .rst_n             (rst_n),
      .rst_synchronised_n(rst_reg_n)
  );

  // REGISTERS
  register_block registers (
      .reg_clk             (reg_clk),
      .rst_n               (rst_reg_n),
      .reg_addr            (reg_addr),
      .reg_wdata           (reg_wdata),
      .reg_we              (reg_we),
      .reg_re              (reg_re),
      .reg_rdata           (reg_rdata),
      .start               (start),
      .mode                (mode_reg),
      .checker_prbs15      (checker_prbs15_reg),
      .checker_clear_toggle(checker_clear_toggle_reg),
      .ffe_post            (ffe_post_reg),
      .ffe_pre             (ffe_pre_reg),
      .offset_bound        (offset_bound),
      .search_wait         (search_wait_reg),
      .start_timeout       (start_timeout),
      .ready               (ready),
      .error               (error),
      .dac_saturated       (dac_saturated),
      .tx_en               (tx_en),
      .state               (state),
      .cause               (cause),
      .dcc_final           (dcc_final),
      .search_straight     (straight_final),
      .search_swapped      (swapped_final),
      .checker_count       (checker_count),
      .checker_locked      (checker_locked)
  );

  // CONTROL HANDSHAKE TO CLK160
  handshake_crossing #(
      .WIDTH      (ControlWidth),
      .RESET_VALUE({SearchWaitReset, 1'b0, 1'b0, ModePrbs7})
  ) control_handshake (
      .source_clk       (reg_clk),
      .source_rst_n     (rst_reg_n),
      .source_value     ({search_wait_reg, checker_clear_toggle_reg, checker_prbs15_reg, mode_reg}),
      .destination_clk  (clk160),
      .destination_rst_n(rst_lane_n),
      .destination_value(control_lane)
  );

  assign mode_lane                 = mode_e'(control_lane[1:0]);
  assign checker_prbs15_lane       = control_lane[2];
  assign checker_clear_toggle_lane = control_lane[3];
  assign search_wait_lane          = control_lane[19:4];

  // WORD PATH
  word_path words (
      .clk160    (clk160),
      .clk320    (clk320),
      .rst_lane_n(rst_lane_n),
      .mode      (mode_lane),
      .tx_valid  (tx_valid),
      .tx_data   (tx_data),
      .tx_k      (tx_k),
      .word50    (word50)
  );

  // WATCHDOG AND SEQUENCER
  clock_watchdog watchdog (
      .clk160       (clk160),
      .rst_lane_n   (rst_lane_n),
      .reg_clk      (reg_clk),
      .rst_n        (rst_reg_n),
      .clock_running(clock_running),
      .clock_stopped(clock_stopped)
  );

  sequencer bringup (
      .reg_clk            (reg_clk),
      .rst_n              (rst_reg_n),
      .clock_running      (clock_running),
      .clock_stopped      (clock_stopped),
      .start              (start),
      .search_wait        (search_wait_reg),
      .start_timeout      (start_timeout),
      .offset_bound       (offset_bound),
      .calibration_request(calibration_request),
      .calibration_done   (results_loaded),
      .search_straight    (straight_final),
      .search_swapped     (swapped_final),
      .state              (state),
      .cause              (cause),
      .codes_loaded       (codes_loaded),
      .tx_en              (tx_en),
      .ready              (ready),
      .error              (error),
      .dac_saturated      (dac_saturated)
  );

  // CALIBRATION HANDSHAKE
  // The request and done levels each pass a two-flop synchroniser. The sequencer and the read
  // mux see the loop's codes only through the result registers below.
  synchroniser calibration_request_synchroniser (
      .clk               (clk160),
      .rst_n             (rst_lane_n),
      .level             (calibration_request),
      .level_synchronised(calibration_request_lane)
  );

  synchroniser calibration_done_synchroniser (
      .clk               (reg_clk),
      .rst_n             (rst_reg_n),
      .level             (calibration_done_lane),
      .level_synchronised(calibration_done)
  );

  // DUTY-CYCLE LOOP
  synchroniser decision_synchroniser (
      .clk               (clk160),
      .rst_n             (rst_lane_n),
      .level             (dcd_decision),
      .level_synchronised(decision_lane)
  );

  dcc_loop loop (
      .clk160         (clk160),
      .rst_lane_n     (rst_lane_n),
      .start          (calibration_request_lane),
      .search_wait    (search_wait_lane),
      .decision       (decision_lane),
      .dcc_code       (dcc_code),
      .dcd_strobe     (dcd_strobe),
      .dcd_swap       (dcd_swap),
      .done           (calibration_done_lane),
      .search_straight(search_straight),
      .search_swapped (search_swapped)
  );

  calibration_results results (
      .reg_clk         (reg_clk),
      .rst_n           (rst_reg_n),
      .calibration_done(calibration_done),
      .dcc_code        (dcc_code),
      .search_straight (search_straight),
      .search_swapped  (search_swapped),
      .loaded          (results_loaded),
      .dcc_final       (dcc_final),
      .straight_final  (straight_final),
      .swapped_final   (swapped_final)
  );

  // PRBS CHECKER
  always_ff @(posedge clk160 or negedge rst_lane_n) begin
    if (!rst_lane_n) checker_clear_seen_q <= 1'b0;
    else checker_clear_seen_q <= checker_clear_toggle_lane;
  end

  prbs_checker prbs_check (
      .clk        (clk160),
      .rst_n      (rst_lane_n),
      .prbs15     (checker_prbs15_lane),
      .clear      (checker_clear_toggle_lane != checker_clear_seen_q),
      .rx_data    (rx_data),
      .locked     (checker_locked_lane),
      .error_count(checker_count_lane)
  );

  handshake_crossing #(
      .WIDTH(17)
  ) checker_handshake (
      .source_clk       (clk160),
      .source_rst_n     (rst_lane_n),
      .source_value     ({checker_locked_lane, checker_count_lane}),
      .destination_clk  (reg_clk),
      .destination_rst_n(rst_reg_n),
      .destination_value({checker_locked, checker_count})
  );

  // DRIVER CODES
  // The codes are static levels, so after the load a later write reaches the driver at once.
  assign ffe_post = codes_loaded ? ffe_post_reg : '0;
  assign ffe_pre  = codes_loaded ? ffe_pre_reg : '0;

endmodule
