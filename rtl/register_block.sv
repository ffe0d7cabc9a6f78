// Host register block on reg_clk.
`timescale 1ps / 1ps

module register_block (
    input  logic                          reg_clk,
    input  logic                          rst_n,
    input  logic [7:0]                    reg_addr,
    input  logic [15:0]                   reg_wdata,
    input  logic                          reg_we,
    input  logic                          reg_re,
    output logic [15:0]                   reg_rdata,

    // control
    output logic                          start,
    output casel_pkg::mode_e              mode,
    output logic                          checker_prbs15,
    output logic                          checker_clear_toggle,
    output logic [5:0]                    ffe_post,
    output logic [3:0]                    ffe_pre,
    output logic [7:0]                    offset_bound,
    output logic [15:0]                   search_wait,
    output logic [15:0]                   start_timeout,

    // status
    input  logic                          ready,
    input  logic                          error,
    input  logic                          dac_saturated,
    input  logic                          tx_en,
    input  casel_pkg::sequencer_state_e   state,
    input  casel_pkg::cause_e             cause,
    input  logic [7:0]                    dcc_final,
    input  logic [7:0]                    search_straight,
    input  logic [7:0]                    search_swapped,
    input  logic [15:0]                   checker_count,
    input  logic                          checker_locked
);

  import casel_pkg::*;

  logic             post_clamped_q;
  logic             pre_clamped_q;
  logic             post_too_large;
  logic             pre_too_large;
  logic [15:0]      read_value;

  assign post_too_large = (reg_wdata > 16'(FfePostMax));
  assign pre_too_large  = (reg_wdata > 16'(FfePreMax));

  // WRITES
  // An FFE code beyond the driver's range is clamped to the largest code and flagged, and the
  // flag stays until the host writes a one to it.
  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) begin
      start                <= 1'b0;
      mode                 <= ModePrbs7;
      checker_prbs15       <= 1'b0;
      checker_clear_toggle <= 1'b0;
      ffe_post             <= '0;
      ffe_pre              <= '0;
      offset_bound         <= OffsetBoundReset;
      search_wait          <= SearchWaitReset;
      start_timeout        <= StartTimeoutReset;
      post_clamped_q       <= 1'b0;
      pre_clamped_q        <= 1'b0;
    end else if (reg_we) begin
      case (reg_addr)
        AddrControl: start <= reg_wdata[0];
        AddrMode: begin
          mode           <= mode_e'(reg_wdata[1:0]);
          checker_prbs15 <= reg_wdata[2];
        end
        AddrFfePost: begin
          ffe_post       <= post_too_large ? 6'(FfePostMax) : reg_wdata[5:0];
          post_clamped_q <= post_clamped_q | post_too_large;
        end
        AddrFfePre: begin
          ffe_pre       <= pre_too_large ? 4'(FfePreMax) : reg_wdata[3:0];
          pre_clamped_q <= pre_clamped_q | pre_too_large;
        end
        AddrOffsetBound:  offset_bound <= reg_wdata[7:0];
        AddrSearchWait:   search_wait <= reg_wdata;
        AddrStartTimeout: start_timeout <= reg_wdata;
        AddrClamp: begin
          post_clamped_q <= post_clamped_q & ~reg_wdata[0];
          pre_clamped_q  <= pre_clamped_q & ~reg_wdata[1];
        end
        AddrCheckerCount: checker_clear_toggle <= ~checker_clear_toggle;
        default: ;
      endcase
    end
  end

  // READS
  always_comb begin
    case (reg_addr)
      AddrControl:       read_value = {15'd0, start};
      AddrMode:          read_value = {13'd0, checker_prbs15, mode};
      AddrFfePost:       read_value = {10'd0, ffe_post};
      AddrFfePre:        read_value = {12'd0, ffe_pre};
      AddrOffsetBound:   read_value = {8'd0, offset_bound};
      AddrSearchWait:    read_value = search_wait;
      AddrStartTimeout:  read_value = start_timeout;
      AddrStatus:        read_value = {4'd0, cause, 1'b0, state, tx_en, dac_saturated, error, ready};
      AddrClamp:         read_value = {14'd0, pre_clamped_q, post_clamped_q};
      AddrDccCode:       read_value = {8'd0, dcc_final};
      AddrDccSearches:   read_value = {search_swapped, search_straight};
      AddrCheckerCount:  read_value = checker_count;
      AddrCheckerStatus: read_value = {15'd0, checker_locked};
      default:           read_value = '0;
    endcase
  end

  always_ff @(posedge reg_clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else if (reg_re) reg_rdata <= read_value;
  end

endmodule
