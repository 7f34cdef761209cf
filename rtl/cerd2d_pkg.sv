// ----------------------------------------------------------------------------
// cerd2d_pkg.sv  Lane counts, codes and messages of the link logic
// ----------------------------------------------------------------------------

// Each die uses part of this package, so unused constants are not reported.
/* verilator lint_off UNUSEDPARAM */
package cerd2d_pkg;

  // ---- lanes and codes
  localparam int DATA_LANES = 16;
  localparam int LANES      = 18;
  localparam int LAST_CODE  = 63;

  // ---- register addresses decoded, from 0
  localparam int REGISTERS = 16;

  // ---- data path operations
  localparam int SETTLE_WORDS = 4;
  localparam int WINDOW_WORDS = 8;
  localparam int VERIFY_WORDS = 128;
  localparam int SLIP_WORDS   = 40;
  localparam int ERROR_BITS   = 16;

  localparam logic [1:0] OP_MEASURE = 2'd0;
  localparam logic [1:0] OP_ALIGN   = 2'd1;
  localparam logic [1:0] OP_VERIFY  = 2'd2;

  // An alignment word is {physical lane, word count, marker}, marker sent
  // first. At any slip but the right one, the marker field differs from the
  // marker in at least nine bits, for every lane number and count.
  localparam logic [24:0] MARKER = 25'h123FBD0;

  function automatic logic [31:0] align_word(input logic [4:0] lane, input logic [1:0] count);
    return {lane, count, MARKER};
  endfunction

  // ---- sideband messages
  // A message is {restart count, type, argument}, 2, 4 and 12 bits.
  localparam int MESSAGE_BITS = 18;

  typedef logic [MESSAGE_BITS-1:0] message_t;

  localparam logic [3:0] MSG_PRBS  = 4'd1;
  localparam logic [3:0] MSG_MAP   = 4'd2;
  localparam logic [3:0] MSG_ALIGN = 4'd3;
  localparam logic [3:0] MSG_LINK  = 4'd4;
  localparam logic [3:0] MSG_ACK   = 4'd5;
  localparam logic [3:0] MSG_IDLE  = 4'd6;

  // ---- receive sequencer states
  localparam logic [3:0] RX_IDLE         = 4'd0;
  localparam logic [3:0] RX_CLOCK_CHECK  = 4'd1;
  localparam logic [3:0] RX_START_PRBS   = 4'd2;
  localparam logic [3:0] RX_SEARCH       = 4'd3;
  localparam logic [3:0] RX_REPAIR       = 4'd4;
  localparam logic [3:0] RX_SEND_MAP     = 4'd5;
  localparam logic [3:0] RX_START_ALIGN  = 4'd6;
  localparam logic [3:0] RX_ALIGN        = 4'd7;
  localparam logic [3:0] RX_START_VERIFY = 4'd8;
  localparam logic [3:0] RX_VERIFY       = 4'd9;
  localparam logic [3:0] RX_START_LINK   = 4'd10;
  localparam logic [3:0] RX_LINK_UP      = 4'd11;
  localparam logic [3:0] RX_FAILED       = 4'd12;

  // ---- failure causes
  localparam logic [3:0] CAUSE_NONE       = 4'd0;
  localparam logic [3:0] CAUSE_CLOCK_LOST = 4'd1;
  localparam logic [3:0] CAUSE_SIDEBAND   = 4'd2;
  localparam logic [3:0] CAUSE_DATAPATH   = 4'd3;
  localparam logic [3:0] CAUSE_LANES      = 4'd4;
  localparam logic [3:0] CAUSE_ALIGN      = 4'd5;
  localparam logic [3:0] CAUSE_VERIFY     = 4'd6;

  // ---- transmit sequencer states
  localparam logic [1:0] TX_IDLE    = 2'd0;
  localparam logic [1:0] TX_PRBS    = 2'd1;
  localparam logic [1:0] TX_ALIGN   = 2'd2;
  localparam logic [1:0] TX_LINK_UP = 2'd3;

  // ---- repair map
  // The map names up to two failed physical lanes, {valid_b, lane_b, valid_a,
  // lane_a}, with lane_a below lane_b when both are valid. Logical lanes fill
  // the physical lanes in order and skip the failed ones.
  function automatic logic [4:0] source_lane(input logic [4:0] logical, input logic [11:0] map);
    logic [5:0] lane;
    lane = {1'b0, logical};
    if (map[5] && lane >= {1'b0, map[4:0]})
      lane = lane + 6'd1;
    if (map[11] && lane >= {1'b0, map[10:6]})
      lane = lane + 6'd1;
    return lane[4:0];
  endfunction

  function automatic logic [5:0] logical_lane(input logic [4:0] physical, input logic [11:0] map);
    logic [5:0] lane;
    lane = {1'b0, physical};
    if (map[5] && map[4:0] < physical)
      lane = lane - 6'd1;
    if (map[11] && map[10:6] < physical)
      lane = lane - 6'd1;
    if ((map[5] && map[4:0] == physical) || (map[11] && map[10:6] == physical) || lane >= 6'(DATA_LANES))
      lane = 6'h3F;
    return lane;
  endfunction

endpackage
/* verilator lint_on UNUSEDPARAM */
