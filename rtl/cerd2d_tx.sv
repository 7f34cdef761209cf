// ----------------------------------------------------------------------------
// cerd2d_tx.sv  Transmit die logic
// ----------------------------------------------------------------------------

module cerd2d_tx
  import cerd2d_pkg::*;
(
  input  logic                        clk,
  input  logic                        clk16,
  input  logic                        reset,

  input  logic [DATA_LANES-1:0][31:0] tx_data,
  output logic                        tx_ready,
  output logic [LANES-1:0][15:0]      lane_word,
  output logic                        clock_lane_enable,

  // sideband
  output logic                        sb_clock_out,
  output logic                        sb_data_out,
  input  logic                        sb_clock_in,
  input  logic                        sb_data_in,

  output logic [1:0]                  state,
  output logic                        timed_out
);

  logic                   reset_local;
  logic                   reset16;
  logic [31:0]            prbs_word;
  logic [1:0]             align_count;
  logic [11:0]            map;
  logic [LANES-1:0][31:0] lane_data;
  logic [LANES-1:0][5:0]  logical;
  logic [LANES-1:0][31:0] user_word;

  logic                   sb_send;
  message_t               sb_message;
  logic                   sb_busy;
  logic                   sb_received;
  message_t               sb_received_message;

  reset_sync local_reset (.clk(clk),   .reset_in(reset), .reset_out(reset_local));
  reset_sync reset_16    (.clk(clk16), .reset_in(reset), .reset_out(reset16));

  // ---- control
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

  tx_sequencer sequencer (
    .clk                 (clk),
    .reset               (reset_local),
    .sb_send             (sb_send),
    .sb_message          (sb_message),
    .sb_busy             (sb_busy),
    .sb_received         (sb_received),
    .sb_received_message (sb_received_message),
    .state               (state),
    .map                 (map),
    .timed_out           (timed_out)
  );

  // ---- patterns
  prbs7_gen generator (.clk(clk), .reset(reset_local), .word(prbs_word));

  always_ff @(posedge clk or posedge reset_local)
    if (reset_local)
      align_count <= '0;
    else
      align_count <= align_count + 2'd1;

  // ---- lane steering
  // Each physical lane carries the logical lane that the map names, and a
  // lane left over carries PRBS while training and nothing after link up.
  always_ff @(posedge clk or posedge reset_local)
    if (reset_local) begin
      lane_data <= '0;
      tx_ready  <= 1'b0;
    end else begin
      tx_ready <= state == TX_LINK_UP;
      for (int lane = 0; lane < LANES; lane++)
        case (state)
          TX_PRBS:    lane_data[lane] <= prbs_word;
          TX_ALIGN:   lane_data[lane] <= logical[lane] == 6'h3F ? prbs_word : align_word(5'(lane), align_count);
          TX_LINK_UP: lane_data[lane] <= logical[lane] == 6'h3F ? 32'd0 : user_word[lane];
          default:    lane_data[lane] <= '0;
        endcase
    end

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    assign logical[lane]   = logical_lane(5'(lane), map);
    assign user_word[lane] = tx_data[logical[lane][3:0]];

    gearbox_tx gearbox (
      .clk16     (clk16),
      .reset16   (reset16),
      .word      (lane_data[lane]),
      .lane_word (lane_word[lane])
    );
  end

  assign clock_lane_enable = !reset_local;

endmodule
