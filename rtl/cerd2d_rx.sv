// ----------------------------------------------------------------------------
// cerd2d_rx.sv  Receive die logic
// ----------------------------------------------------------------------------

module cerd2d_rx
  import cerd2d_pkg::*;
(
  input  logic                        clk,
  input  logic                        reset,

  // forwarded clock divided by 8 and by 16, and the lanes in its domain
  input  logic                        fwd_clk16,
  input  logic                        fwd_clk32,
  input  logic [LANES-1:0][15:0]      lane_word,
  output logic [LANES-1:0][5:0]       lane_code,
  output logic [DATA_LANES-1:0][31:0] rx_data,
  output logic                        rx_valid,

  // sideband
  output logic                        sb_clock_out,
  output logic                        sb_data_out,
  input  logic                        sb_clock_in,
  input  logic                        sb_data_in,

  // registers
  input  logic [3:0]                  reg_address,
  input  logic                        reg_write,
  input  logic [31:0]                 reg_write_data,
  output logic [31:0]                 reg_read_data,

  output logic                        link_up,
  output logic                        training_failed
);

  logic                   reset_local;
  logic                   reset32;

  logic                   train;
  logic                   restart;
  logic [6:0]             ui_codes;
  logic [5:0]             min_width;
  logic [15:0]            step_timeout;

  logic                   clock_toggle;
  logic [8:0]             clock_changes;
  logic                   clock_ok;

  logic                   op_request;
  logic [1:0]             op_code;
  logic                   op_done;
  logic [LANES-1:0]       op_fail;
  logic [LANES-1:0]       word_error;

  logic                   sb_send;
  message_t               sb_message;
  logic                   sb_busy;
  logic                   sb_received;
  message_t               sb_received_message;

  logic [3:0]             state;
  logic [3:0]             cause;
  logic [1:0]             remote_state;
  logic [11:0]            map;
  logic [LANES-1:0]       lane_failed;

  logic [4:0]             error_lane;
  logic [4:0]             count_lane;
  logic [ERROR_BITS-1:0]  error_count;

  // ---- resets
  // The forwarded domains stay in reset while their clock is absent, so
  // their outputs are defined from reset on.
  reset_sync local_reset (.clk(clk),       .reset_in(reset), .reset_out(reset_local));
  reset_sync reset_32    (.clk(fwd_clk32), .reset_in(reset), .reset_out(reset32));

  // ---- forwarded clock domain
  rx_datapath datapath (
    .clk16        (fwd_clk16),
    .clk32        (fwd_clk32),
    .reset32      (reset32),
    .lane_word    (lane_word),
    .op_request   (op_request),
    .op_code      (op_code),
    .map          (map),
    .link_up      (link_up),
    .op_done      (op_done),
    .op_fail      (op_fail),
    .word_error   (word_error),
    .clock_toggle (clock_toggle),
    .rx_data      (rx_data),
    .rx_valid     (rx_valid)
  );

  // ---- errored word counts, from the forwarded domain to the local one
  error_counters error_counting (
    .clk32       (fwd_clk32),
    .reset32     (reset32),
    .word_error  (word_error),
    .clk         (clk),
    .reset       (reset_local),
    .link_up     (link_up),
    .lane        (error_lane),
    .count_lane  (count_lane),
    .count       (error_count)
  );

  // ---- local clock domain
  clock_monitor monitor (
    .clk      (clk),
    .reset    (reset_local),
    .toggle   (clock_toggle),
    .changes  (clock_changes),
    .clock_ok (clock_ok)
  );

  sideband link (
    .clk              (clk),
    .reset            (reset_local),
    .send             (sb_send),
    .send_message     (sb_message),
    .busy             (sb_busy),
    .sb_clock_out     (sb_clock_out),
    .sb_data_out      (sb_data_out),
    .sb_clock_in      (sb_clock_in),
    .sb_data_in       (sb_data_in),
    .received         (sb_received),
    .received_message (sb_received_message)
  );

  rx_sequencer sequencer (
    .clk                 (clk),
    .reset               (reset_local),
    .train               (train),
    .restart             (restart),
    .ui_codes            (ui_codes),
    .min_width           (min_width),
    .step_timeout        (step_timeout),
    .clock_ok            (clock_ok),
    .op_request          (op_request),
    .op_code             (op_code),
    .op_done             (op_done),
    .op_fail             (op_fail),
    .sb_send             (sb_send),
    .sb_message          (sb_message),
    .sb_busy             (sb_busy),
    .sb_received         (sb_received),
    .sb_received_message (sb_received_message),
    .state               (state),
    .cause               (cause),
    .remote_state        (remote_state),
    .map                 (map),
    .lane_failed         (lane_failed),
    .lane_code           (lane_code),
    .link_up             (link_up)
  );

  rx_registers registers (
    .clk           (clk),
    .reset         (reset_local),
    .address       (reg_address),
    .write         (reg_write),
    .write_data    (reg_write_data),
    .read_data     (reg_read_data),
    .train         (train),
    .restart       (restart),
    .ui_codes      (ui_codes),
    .min_width     (min_width),
    .step_timeout  (step_timeout),
    .error_lane    (error_lane),
    .state         (state),
    .cause         (cause),
    .remote_state  (remote_state),
    .map           (map),
    .lane_failed   (lane_failed),
    .codes         (lane_code),
    .clock_changes (clock_changes),
    .clock_ok      (clock_ok),
    .count_lane    (count_lane),
    .error_count   (error_count)
  );

  assign training_failed = state == RX_FAILED;

endmodule
