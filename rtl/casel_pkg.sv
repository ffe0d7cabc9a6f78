// Shared types, register addresses and word coding functions of the CASEL logic.
`timescale 1ps / 1ps

package casel_pkg;

  // WORD PATH MODES
  typedef enum logic [1:0] {
    ModePrbs7   = 2'd0,
    ModePrbs15  = 2'd1,
    ModeEncoder = 2'd2,
    ModeBypass  = 2'd3
  } mode_e;

  // SEQUENCER
  typedef enum logic [2:0] {
    StateClockWait = 3'd0,
    StateCalibrate = 3'd1,
    StateStartWait = 3'd2,
    StateLoad      = 3'd3,
    StateEnable    = 3'd4,
    StateReady     = 3'd5,
    StateError     = 3'd6
  } sequencer_state_e;

  typedef enum logic [3:0] {
    CauseNone               = 4'd0,
    CauseNoClock            = 4'd1,
    CauseCalibrationTimeout = 4'd2,
    CauseDetector           = 4'd3,
    CauseDacSaturated       = 4'd4,
    CauseStartTimeout       = 4'd5
  } cause_e;

  // REGISTER ADDRESSES
  localparam logic [7:0] AddrControl       = 8'h00;
  localparam logic [7:0] AddrMode          = 8'h01;
  localparam logic [7:0] AddrFfePost       = 8'h02;
  localparam logic [7:0] AddrFfePre        = 8'h03;
  localparam logic [7:0] AddrOffsetBound   = 8'h04;
  localparam logic [7:0] AddrSearchWait    = 8'h05;
  localparam logic [7:0] AddrStartTimeout  = 8'h06;
  localparam logic [7:0] AddrStatus        = 8'h08;
  localparam logic [7:0] AddrClamp         = 8'h09;
  localparam logic [7:0] AddrDccCode       = 8'h0a;
  localparam logic [7:0] AddrDccSearches   = 8'h0b;
  localparam logic [7:0] AddrCheckerCount  = 8'h0c;
  localparam logic [7:0] AddrCheckerStatus = 8'h0d;

  // REGISTER LIMITS AND RESET VALUES
  localparam int unsigned FfePostMax         = 44;
  localparam int unsigned FfePreMax          = 15;
  localparam logic [7:0]  OffsetBoundReset   = 8'd80;
  localparam logic [15:0] SearchWaitReset    = 16'd8;
  localparam logic [15:0] StartTimeoutReset  = 16'd1000;
  localparam logic [7:0]  DccCodeBalanced    = 8'd128;

  // PRBS STREAM
  // Bits start[order-1:0] are the first bits of the stream, and each later bit follows
  // b[n+order] = b[n] ^ b[n+1], which is x^7 + x^6 + 1 for order 7 and x^15 + x^14 + 1 for 15.
  function automatic logic [114:0] prbs_stream(input logic [14:0] start, input int order);
    logic [114:0] stream;
    stream = '0;
    for (int i = 0; i < 15; i++) begin
      if (i < order) stream[i] = start[i];
    end
    for (int i = 0; i < 100; i++) stream[i+order] = stream[i] ^ stream[i+1];
    return stream;
  endfunction

  // 8B/10B CHARACTER
  // The result is abcdei fghj with a in bit 9. A running disparity of 1 means RD+.
  function automatic logic [9:0] encode_character(input logic [7:0] data, input logic k,
                                                  input logic disparity);
    logic [4:0] x;
    logic [2:0] y;
    logic [5:0] six;
    logic [3:0] four;
    logic six_unbalanced;
    logic four_unbalanced;
    logic middle;
    logic alternate;

    x = data[4:0];
    y = data[7:5];

    // 5B/6B, RD- column
    case (x)
      5'd0:  six = 6'b100111;
      5'd1:  six = 6'b011101;
      5'd2:  six = 6'b101101;
      5'd3:  six = 6'b110001;
      5'd4:  six = 6'b110101;
      5'd5:  six = 6'b101001;
      5'd6:  six = 6'b011001;
      5'd7:  six = 6'b111000;
      5'd8:  six = 6'b111001;
      5'd9:  six = 6'b100101;
      5'd10: six = 6'b010101;
      5'd11: six = 6'b110100;
      5'd12: six = 6'b001101;
      5'd13: six = 6'b101100;
      5'd14: six = 6'b011100;
      5'd15: six = 6'b010111;
      5'd16: six = 6'b011011;
      5'd17: six = 6'b100011;
      5'd18: six = 6'b010011;
      5'd19: six = 6'b110010;
      5'd20: six = 6'b001011;
      5'd21: six = 6'b101010;
      5'd22: six = 6'b011010;
      5'd23: six = 6'b111010;
      5'd24: six = 6'b110011;
      5'd25: six = 6'b100110;
      5'd26: six = 6'b010110;
      5'd27: six = 6'b110110;
      5'd28: six = k ? 6'b001111 : 6'b001110;
      5'd29: six = 6'b101110;
      5'd30: six = 6'b011110;
      default: six = 6'b101011;
    endcase
    six_unbalanced = ($countones(six) != 3);

    // RD+ takes the complement of an unbalanced block, and of D.07, whose two forms are balanced.
    if (disparity && (six_unbalanced || (x == 5'd7 && !k))) six = ~six;
    middle = disparity ^ six_unbalanced;

    // 3B/4B, RD- column
    alternate = k || (!middle && (x == 5'd17 || x == 5'd18 || x == 5'd20)) ||
                (middle && (x == 5'd11 || x == 5'd13 || x == 5'd14));
    case (y)
      3'd0: four = 4'b1011;
      3'd1: four = k ? 4'b0110 : 4'b1001;
      3'd2: four = k ? 4'b1010 : 4'b0101;
      3'd3: four = 4'b1100;
      3'd4: four = 4'b1101;
      3'd5: four = k ? 4'b0101 : 4'b1010;
      3'd6: four = k ? 4'b1001 : 4'b0110;
      default: four = alternate ? 4'b0111 : 4'b1110;
    endcase
    four_unbalanced = ($countones(four) != 2);

    // Every control block has its RD+ form as the complement. Among data blocks only the
    // unbalanced ones and D.x.3 change.
    if (middle && (k || four_unbalanced || y == 3'd3)) four = ~four;

    return {six, four};
  endfunction

  // A character flips the running disparity exactly when one of its two blocks is unbalanced,
  // whatever the disparity it starts from.
  function automatic logic flips_disparity(input logic [7:0] data, input logic k);
    logic [9:0] code;
    code = encode_character(data, k, 1'b0);
    return ($countones(code) != 5);
  endfunction

endpackage
