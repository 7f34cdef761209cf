// ----------------------------------------------------------------------------
// rx_datapath.sv  Receive lanes in the forwarded clock domain
// ----------------------------------------------------------------------------

module rx_datapath
  import cerd2d_pkg::*;
(
  input  logic                        clk16,
  input  logic                        clk32,
  input  logic                        reset32,
  input  logic [LANES-1:0][15:0]      lane_word,

  // from the local domain: request toggle, and levels held while it is pending
  input  logic                        op_request,
  input  logic [1:0]                  op_code,
  input  logic [11:0]                 map,
  input  logic                        link_up,

  output logic                        op_done,
  output logic [LANES-1:0]            op_fail,
  output logic [LANES-1:0]            word_error,
  output logic                        clock_toggle,
  output logic [DATA_LANES-1:0][31:0] rx_data,
  output logic                        rx_valid
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] COUNT  = 3'd2;
  localparam logic [2:0] SLIP   = 3'd3;
  localparam logic [2:0] REPORT = 3'd4;

  logic [LANES-1:0][31:0] word;
  logic [LANES-1:0][31:0] slipped;
  logic [LANES-1:0][31:0] aligned;
  logic [LANES-1:0]       locked;
  logic [LANES-1:0]       mismatch;
  logic [LANES-1:0]       in_use;
  logic [LANES-1:0]       delay_value;
  logic [LANES-1:0]       align_fail;
  logic [LANES-1:0]       count_fail;
  logic [LANES-1:0]       check_error;
  logic [LANES-1:0]       verify_fail;
  logic [LANES-1:0]       verify_held;

  // alignment vote steps
  logic [LANES-1:0]       good;
  logic [LANES-1:0][1:0]  word_count;
  logic [LANES-1:0]       good_voted;
  logic [LANES-1:0][1:0]  count_voted;
  logic [LANES-1:0]       good_decided;
  logic [LANES-1:0][1:0]  count_decided;
  logic [3:0][4:0]        votes;
  logic [1:0]             common;
  logic                   behind_any;
  logic                   drop_ahead;
  logic                   drop_behind;

  logic       request_sync;
  logic       request_seen;
  logic       start;
  logic [2:0] state;
  logic [1:0] operation;
  logic [7:0] counter;
  logic       clear;
  logic       search;
  logic       delay_load;
  logic       link_sync;
  logic [2:0] clock_count;
  logic [4:0] reference;

  // ---- number of lanes set, by an adder tree
  function automatic logic [4:0] count_ones(input logic [LANES-1:0] lanes);
    logic [1:0] pairs [9];
    logic [2:0] fours [4];
    logic [3:0] eights [2];
    for (int k = 0; k < 9; k++)
      pairs[k] = {1'b0, lanes[2 * k]} + {1'b0, lanes[2 * k + 1]};
    for (int k = 0; k < 4; k++)
      fours[k] = {1'b0, pairs[2 * k]} + {1'b0, pairs[2 * k + 1]};
    for (int k = 0; k < 2; k++)
      eights[k] = {1'b0, fours[2 * k]} + {1'b0, fours[2 * k + 1]};
    return {1'b0, eights[0]} + {1'b0, eights[1]} + {3'b0, pairs[8]};
  endfunction

  // ---- forwarded clock activity, counted in the local domain
  always_ff @(posedge clk32 or posedge reset32)
    if (reset32)
      clock_count <= '0;
    else
      clock_count <= clock_count + 3'd1;

  assign clock_toggle = clock_count[2];

  // ---- handshake from the local domain
  sync_bit request_synchroniser (.clk(clk32), .reset(reset32), .level_in(op_request), .level_out(request_sync));
  sync_bit link_synchroniser    (.clk(clk32), .reset(reset32), .level_in(link_up),    .level_out(link_sync));

  always_ff @(posedge clk32 or posedge reset32)
    if (reset32)
      request_seen <= 1'b0;
    else
      request_seen <= request_sync;

  assign start      = request_sync != request_seen;
  assign clear      = state == SETTLE && counter == 0;
  assign delay_load = state == SLIP && counter == 0;

  // ---- lanes
  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    gearbox_rx gearbox (
      .clk16     (clk16),
      .clk32     (clk32),
      .lane_word (lane_word[lane]),
      .word      (word[lane])
    );

    lane_align align (
      .clk         (clk32),
      .reset       (reset32),
      .word_in     (word[lane]),
      .search      (search),
      .delay_load  (delay_load),
      .delay_value (delay_value[lane]),
      .slipped     (slipped[lane]),
      .locked      (locked[lane]),
      .word_out    (aligned[lane])
    );

    prbs7_check check (
      .clk    (clk32),
      .word   (aligned[lane]),
      .clear  (clear),
      .enable (state == COUNT),
      .error  (check_error[lane]),
      .failed (count_fail[lane])
    );

    // alignment result, the first step of the vote
    always_ff @(posedge clk32) begin
      good[lane]       <= in_use[lane] && locked[lane] && slipped[lane][24:0] == MARKER
                          && slipped[lane][31:27] == 5'(lane);
      word_count[lane] <= slipped[lane][26:25];
    end
  end

  // ---- repair map in this domain
  // The map is held while an operation is pending, so the lanes in use and
  // the reference lane are registered here, out of the data path's logic.
  // They are refreshed every word and need no reset.
  always_ff @(posedge clk32) begin
    for (int lane = 0; lane < LANES; lane++)
      in_use[lane] <= logical_lane(5'(lane), map) != 6'h3F;
    reference <= source_lane(5'd0, map);
  end

  // ---- errored words of the lanes in use, for the error counters
  always_ff @(posedge clk32)
    word_error <= in_use & check_error;

  // ---- word delays from the alignment word counts
  // The count that most good lanes hold is the reference. A lane two words
  // from it fails, and so does the smaller group where lanes lie both one
  // ahead and one behind, so that a single late lane is blamed alone. Lanes
  // one ahead of the rest are delayed a word.
  // The vote takes three registered steps, so the end of SLIP reads lane
  // results three words old. Each lane's result is carried beside the vote
  // to stay in step with it.

  // votes
  always_ff @(posedge clk32) begin
    for (int count = 0; count < 4; count++) begin
      logic [LANES-1:0] holding;
      for (int lane = 0; lane < LANES; lane++)
        holding[lane] = good[lane] && word_count[lane] == 2'(count);
      votes[count] <= count_ones(holding);
    end
    good_voted  <= good;
    count_voted <= word_count;
  end

  // most common count and the drop flags, each count tried at once
  always_ff @(posedge clk32) begin
    logic [15:0]     above;     // votes[a] > votes[b] at 4a + b
    logic [3:0]      most;
    logic [3:0]      behind_seen;
    logic [3:0]      drop_ahead_at;
    logic [3:0]      drop_behind_at;
    logic [1:0]      ahead;
    logic [1:0]      behind;

    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++)
        above[4 * a + b] = votes[a] > votes[b];

    // the lowest count wins a tie
    for (int count = 0; count < 4; count++) begin
      most[count] = 1'b1;
      for (int other = 0; other < 4; other++)
        if (other < count && !above[4 * count + other] || other > count && above[4 * other + count])
          most[count] = 1'b0;
      ahead                 = 2'(count + 1);
      behind                = 2'(count + 3);
      behind_seen[count]    = votes[behind] != 0;
      drop_ahead_at[count]  = votes[ahead] != 0 && behind_seen[count] && !above[4 * ahead + behind];
      drop_behind_at[count] = votes[ahead] != 0 && behind_seen[count] && above[4 * ahead + behind];
    end

    common        <= {most[2] | most[3], most[1] | most[3]};
    behind_any    <= |(most & behind_seen);
    drop_ahead    <= |(most & drop_ahead_at);
    drop_behind   <= |(most & drop_behind_at);
    good_decided  <= good_voted;
    count_decided <= count_voted;
  end

  // failures and word delays, read at the end of SLIP
  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      logic [1:0] offset;
      offset            = count_decided[lane] - common;
      align_fail[lane]  = in_use[lane] && (!good_decided[lane] || offset == 2'd2
                          || (offset == 2'd1 && drop_ahead)
                          || (offset == 2'd3 && drop_behind));
      delay_value[lane] = behind_any && !drop_behind ? offset == 2'd0 : offset == 2'd1;
    end

  // ---- verify result
  // Every lane carries the same pattern, so a lane whose words differ from
  // the reference fails. Where most lanes differ, the reference is the lane
  // at fault. The result is registered, and REPORT waits a word for it.
  always_comb begin
    logic [LANES-1:0] errored;
    logic [LANES-1:0] differs;

    for (int lane = 0; lane < LANES; lane++) begin
      errored[lane] = in_use[lane] && count_fail[lane];
      differs[lane] = in_use[lane] && mismatch[lane] && !errored[lane];
    end

    verify_fail = errored;
    if (count_ones(differs) > 5'(DATA_LANES / 2))
      verify_fail[reference] = 1'b1;
    else
      verify_fail = verify_fail | differs;
  end

  always_ff @(posedge clk32)
    verify_held <= verify_fail;

  // ---- operations
  always_ff @(posedge clk32 or posedge reset32)
    if (reset32) begin
      state      <= IDLE;
      operation  <= OP_MEASURE;
      counter    <= '0;
      search     <= 1'b0;
      mismatch   <= '0;
      op_fail    <= '0;
      op_done    <= 1'b0;
    end else begin
      search <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            operation <= op_code;
            if (op_code == OP_ALIGN) begin
              search  <= 1'b1;
              counter <= 8'(SLIP_WORDS);
              state   <= SLIP;
            end else begin
              counter <= 8'(SETTLE_WORDS);
              state   <= SETTLE;
            end
          end

        SETTLE:
          if (counter == 0) begin
            mismatch <= '0;
            counter  <= 8'(operation == OP_VERIFY ? VERIFY_WORDS : WINDOW_WORDS);
            state    <= COUNT;
          end else
            counter <= counter - 8'd1;

        COUNT: begin
          for (int lane = 0; lane < LANES; lane++)
            if (in_use[lane] && aligned[lane] != aligned[reference])
              mismatch[lane] <= 1'b1;
          if (counter == 1)
            state <= REPORT;
          else
            counter <= counter - 8'd1;
        end

        SLIP:
          if (counter == 0) begin
            op_fail    <= align_fail;
            op_done    <= ~op_done;
            state      <= IDLE;
          end else
            counter <= counter - 8'd1;

        REPORT:
          if (counter == 0) begin
            op_fail <= operation == OP_VERIFY ? verify_held : count_fail;
            op_done <= ~op_done;
            state   <= IDLE;
          end else
            counter <= counter - 8'd1;

        default:
          state <= IDLE;
      endcase
    end

  // ---- receive word interface
  always_ff @(posedge clk32 or posedge reset32)
    if (reset32) begin
      rx_data  <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_valid <= link_sync;
      for (int logical = 0; logical < DATA_LANES; logical++)
        case (source_lane(5'(logical), map) - 5'(logical))
          5'd0:    rx_data[logical] <= aligned[logical];
          5'd1:    rx_data[logical] <= aligned[logical + 1];
          default: rx_data[logical] <= aligned[logical + 2];
        endcase
    end

endmodule
