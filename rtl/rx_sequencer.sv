// ----------------------------------------------------------------------------
// rx_sequencer.sv  Training sequence of the receive die
// ----------------------------------------------------------------------------

module rx_sequencer
  import cerd2d_pkg::*;
(
  input  logic                  clk,
  input  logic                  reset,

  input  logic                  train,
  input  logic                  restart,
  input  logic [6:0]            ui_codes,
  input  logic [5:0]            min_width,
  input  logic [15:0]           step_timeout,
  input  logic                  clock_ok,

  // data path handshake
  output logic                  op_request,
  output logic [1:0]            op_code,
  input  logic                  op_done,
  input  logic [LANES-1:0]      op_fail,

  // sideband
  output logic                  sb_send,
  output message_t              sb_message,
  input  logic                  sb_busy,
  input  logic                  sb_received,
  // Acknowledgements leave the upper argument bits at zero.
  /* verilator lint_off UNUSEDSIGNAL */
  input  message_t              sb_received_message,
  /* verilator lint_on UNUSEDSIGNAL */

  output logic [3:0]            state,
  output logic [3:0]            cause,
  output logic [1:0]            remote_state,
  output logic [11:0]           map,
  output logic [LANES-1:0]      lane_failed,
  output logic [LANES-1:0][5:0] lane_code,
  output logic                  link_up
);

  logic                  done_sync;
  logic                  op_busy;
  logic                  issued;
  logic [15:0]           timer;
  logic                  timed_out;
  logic [5:0]            sweep_code;
  logic                  search_clear;
  logic                  search_step;
  logic [LANES-1:0][5:0] chosen;
  logic [LANES-1:0]      found;
  logic                  search_ready;
  logic [LANES-1:0]      blamed;
  logic [LANES-1:0]      failed;
  logic [3:0]            repair_cause;
  logic [LANES-1:0]      failed_held;
  logic [11:0]           new_map;
  logic                  too_many;
  logic [1:0]            repair_steps;
  logic                  acked;
  logic [3:0]            expected_ack;
  logic                  idle_sent;
  logic [1:0]            restart_count;
  logic                  count_used;

  sync_bit done_synchroniser (.clk(clk), .reset(reset), .level_in(op_done), .level_out(done_sync));

  // An operation is pending from the request toggle until the data path
  // toggles its done line back to the same level.
  assign op_busy = op_request != done_sync;

  deskew_search search (
    .clk       (clk),
    .reset     (reset),
    .clear     (search_clear),
    .step      (search_step),
    .code      (sweep_code),
    .fail      (op_fail),
    .min_width (min_width),
    .ui_codes  (ui_codes),
    .chosen    (chosen),
    .found     (found),
    .ready     (search_ready)
  );

  assign search_clear = state == RX_START_PRBS;
  assign search_step  = state == RX_SEARCH && issued && !op_busy;
  assign timed_out    = timer == step_timeout;
  assign link_up      = state == RX_LINK_UP;

  // ---- repair map
  // A lane fails with no passing run in the search, or when alignment or
  // verify blames it. The failed lanes are registered, and the map and the
  // excess are found from them a cycle later, so REPAIR waits two cycles.
  // Each lane is tested against an OR of the failed lanes below it, not a
  // running count, so that no path runs through the 18 lanes in turn.
  assign failed = ~found | blamed;

  always_ff @(posedge clk) begin
    logic [LANES-1:0] first;
    logic [LANES-1:0] rest;
    logic [LANES-1:0] second;
    logic [4:0]       lane_a;
    logic [4:0]       lane_b;

    failed_held <= failed;

    lane_a = '0;
    lane_b = '0;
    for (int lane = 0; lane < LANES; lane++) begin
      first[lane] = failed_held[lane] && (failed_held & ~({LANES{1'b1}} << lane)) == '0;
      rest[lane]  = failed_held[lane] && !first[lane];
    end
    for (int lane = 0; lane < LANES; lane++) begin
      second[lane] = rest[lane] && (rest & ~({LANES{1'b1}} << lane)) == '0;
      lane_a       = lane_a | {5{first[lane]}} & 5'(lane);
      lane_b       = lane_b | {5{second[lane]}} & 5'(lane);
    end
    new_map  <= {|second, lane_b, |first, lane_a};
    too_many <= |(rest & ~second);
  end

  always_ff @(posedge clk or posedge reset)
    if (reset)
      repair_steps <= '0;
    else if (state != RX_REPAIR || !search_ready)
      repair_steps <= '0;
    else if (repair_steps != 2'd2)
      repair_steps <= repair_steps + 2'd1;

  // ---- acknowledgement of the last message sent
  always_comb begin
    case (state)
      RX_START_PRBS, RX_START_VERIFY: expected_ack = MSG_PRBS;
      RX_SEND_MAP:                    expected_ack = MSG_MAP;
      RX_START_ALIGN:                 expected_ack = MSG_ALIGN;
      default:                        expected_ack = MSG_LINK;
    endcase
  end

  assign acked = issued && sb_received && sb_received_message[15:12] == MSG_ACK
                 && sb_received_message[3:0] == expected_ack
                 && sb_received_message[17:16] == restart_count;

  // ---- sequence
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state       <= RX_IDLE;
      cause       <= CAUSE_NONE;
      issued      <= 1'b0;
      timer       <= '0;
      sweep_code  <= '0;
      op_request  <= 1'b0;
      op_code     <= OP_MEASURE;
      sb_send     <= 1'b0;
      sb_message  <= '0;
      idle_sent   <= 1'b0;
      restart_count <= '0;
      count_used  <= 1'b0;
      map         <= '0;
      blamed      <= '0;
      repair_cause <= CAUSE_LANES;
      lane_failed <= '0;
      lane_code    <= '0;
      remote_state <= TX_IDLE;
    end else begin
      sb_send <= 1'b0;
      timer   <= timer + 16'd1;
      if (sb_received && sb_received_message[15:12] == MSG_ACK)
        remote_state <= sb_received_message[5:4];

      // Every restart tells the transmit die to leave training or link up.
      // The restart count moves on only once a message that is acknowledged
      // has gone out with it. It then returns to a value only after such
      // messages with the three others, each behind an IDLE on the forward
      // wire, and the first IDLE makes the transmit die drop an
      // acknowledgement of the old value not yet sent. A count moved on at
      // every restart would wrap after four quick restarts while a stale
      // acknowledgement was still in flight.
      if (restart) begin
        state     <= RX_IDLE;
        cause     <= CAUSE_NONE;
        issued    <= 1'b0;
        idle_sent <= 1'b0;
        if (count_used) begin
          restart_count <= restart_count + 2'd1;
          count_used    <= 1'b0;
        end
      end else if (state != RX_IDLE && state != RX_CLOCK_CHECK && state != RX_FAILED && !clock_ok) begin
        // The data path stops with the forwarded clock, so its lanes are
        // never waited for once the monitor has lost the clock.
        state   <= RX_FAILED;
        cause   <= CAUSE_CLOCK_LOST;
        issued  <= 1'b0;
      end else
        case (state)
          RX_IDLE: begin
            timer <= '0;
            if (!idle_sent) begin
              if (!sb_busy) begin
                sb_send    <= 1'b1;
                sb_message <= {restart_count, MSG_IDLE, 12'd0};
                idle_sent  <= 1'b1;
              end
            end else if (train) begin
              map          <= '0;
              blamed       <= '0;
              repair_cause <= CAUSE_LANES;
              lane_failed  <= '0;
              lane_code    <= '0;
              idle_sent    <= 1'b0;
              state        <= RX_CLOCK_CHECK;
            end
          end

          RX_CLOCK_CHECK:
            if (clock_ok) begin
              state <= RX_START_PRBS;
              timer <= '0;
            end else if (timed_out) begin
              state <= RX_FAILED;
              cause <= CAUSE_CLOCK_LOST;
            end

          // ---- messages that the transmit die must follow
          RX_START_PRBS, RX_SEND_MAP, RX_START_ALIGN, RX_START_VERIFY, RX_START_LINK:
            if (!issued) begin
              if (!sb_busy) begin
                sb_send    <= 1'b1;
                count_used <= 1'b1;
                case (state)
                  RX_SEND_MAP:    sb_message <= {restart_count, MSG_MAP, map};
                  RX_START_ALIGN: sb_message <= {restart_count, MSG_ALIGN, 12'd0};
                  RX_START_LINK:  sb_message <= {restart_count, MSG_LINK, 12'd0};
                  default:        sb_message <= {restart_count, MSG_PRBS, 12'd0};
                endcase
                issued <= 1'b1;
                timer  <= '0;
              end
            end else if (acked) begin
              issued <= 1'b0;
              timer  <= '0;
              case (state)
                RX_START_PRBS:   begin state <= RX_SEARCH; sweep_code <= '0; end
                RX_SEND_MAP:     state <= RX_START_ALIGN;
                RX_START_ALIGN:  state <= RX_ALIGN;
                RX_START_VERIFY: state <= RX_VERIFY;
                default:         state <= RX_LINK_UP;
              endcase
            end else if (timed_out) begin
              state <= RX_FAILED;
              cause <= CAUSE_SIDEBAND;
            end

          // ---- data path operations
          RX_SEARCH, RX_ALIGN, RX_VERIFY: begin
            if (state == RX_SEARCH)
              lane_code <= {LANES{sweep_code}};
            if (!issued) begin
              if (!op_busy) begin
                op_code    <= state == RX_SEARCH ? OP_MEASURE : state == RX_ALIGN ? OP_ALIGN : OP_VERIFY;
                op_request <= ~op_request;
                issued     <= 1'b1;
                timer      <= '0;
              end
            end else if (!op_busy) begin
              issued <= 1'b0;
              timer  <= '0;
              case (state)
                RX_SEARCH:
                  if (sweep_code == 6'(LAST_CODE))
                    state <= RX_REPAIR;
                  else
                    sweep_code <= sweep_code + 6'd1;
                RX_ALIGN:
                  if (|op_fail) begin
                    blamed       <= blamed | op_fail;
                    repair_cause <= CAUSE_ALIGN;
                    state        <= RX_REPAIR;
                  end else
                    state <= RX_START_VERIFY;
                default:
                  if (|op_fail) begin
                    blamed       <= blamed | op_fail;
                    repair_cause <= CAUSE_VERIFY;
                    state        <= RX_REPAIR;
                  end else
                    state <= RX_START_LINK;
              endcase
            end else if (timed_out) begin
              state <= RX_FAILED;
              cause <= CAUSE_DATAPATH;
            end
          end

          // ---- repair, after the search and after each blamed lane
          // More than two failed lanes keep the map last sent, the one that
          // the transmit die applied, so that REPAIR never shows a map that
          // no die used.
          RX_REPAIR: if (repair_steps == 2'd2) begin
            lane_code   <= chosen;
            lane_failed <= failed_held;
            timer       <= '0;
            if (too_many) begin
              state <= RX_FAILED;
              cause <= repair_cause;
            end else begin
              map   <= new_map;
              state <= RX_SEND_MAP;
            end
          end

          RX_LINK_UP:
            timer <= '0;

          RX_FAILED: begin
            timer  <= '0;
            issued <= 1'b0;
            if (!idle_sent && !sb_busy) begin
              sb_send    <= 1'b1;
              sb_message <= {restart_count, MSG_IDLE, 12'd0};
              idle_sent  <= 1'b1;
            end
          end

          default:
            state <= RX_IDLE;
        endcase
    end

endmodule
