// ----------------------------------------------------------------------------
// tx_sequencer.sv  Training steps of the transmit die
// ----------------------------------------------------------------------------

module tx_sequencer
  import cerd2d_pkg::*;
#(
  parameter int TIMEOUT = 65536
) (
  input  logic        clk,
  input  logic        reset,

  output logic        sb_send,
  output message_t    sb_message,
  input  logic        sb_busy,
  input  logic        sb_received,
  input  message_t    sb_received_message,

  output logic [1:0]  state,
  output logic [11:0] map,
  output logic        timed_out
);

  logic [$clog2(TIMEOUT)-1:0] timer;
  logic                       ack_pending;
  logic [3:0]                 ack_type;
  logic [1:0]                 ack_count;

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      state       <= TX_IDLE;
      map         <= '0;
      timed_out   <= 1'b0;
      timer       <= '0;
      ack_pending <= 1'b0;
      ack_type    <= '0;
      ack_count   <= '0;
      sb_send     <= 1'b0;
      sb_message  <= '0;
    end else begin
      sb_send <= 1'b0;

      // ---- follow the receive die
      if (sb_received) begin
        timer <= '0;
        case (sb_received_message[15:12])
          MSG_PRBS: begin
            state     <= TX_PRBS;
            timed_out <= 1'b0;
          end
          MSG_MAP:   map   <= sb_received_message[11:0];
          MSG_ALIGN: state <= TX_ALIGN;
          MSG_LINK:  state <= TX_LINK_UP;
          MSG_IDLE: begin
            state <= TX_IDLE;
            map   <= '0;
          end
          default: ;
        endcase
        // An acknowledgement not yet sent belongs to the training that IDLE
        // ends, so it is dropped.
        if (sb_received_message[15:12] == MSG_IDLE)
          ack_pending <= 1'b0;
        else if (sb_received_message[15:12] != MSG_ACK) begin
          ack_pending <= 1'b1;
          ack_type    <= sb_received_message[15:12];
          ack_count   <= sb_received_message[17:16];
        end
      end else if (state == TX_PRBS || state == TX_ALIGN) begin
        // Training that stops half way returns the die to idle.
        if (timer == ($clog2(TIMEOUT))'(TIMEOUT - 1)) begin
          state     <= TX_IDLE;
          map       <= '0;
          timed_out <= 1'b1;
          timer     <= '0;
        end else
          timer <= timer + 1'b1;
      end else
        timer <= '0;

      // ---- acknowledge once the step is taken
      if (ack_pending && !sb_busy && !sb_received) begin
        sb_send     <= 1'b1;
        sb_message  <= {ack_count, MSG_ACK, 6'd0, state, ack_type};
        ack_pending <= 1'b0;
      end
    end

endmodule
