// ----------------------------------------------------------------------------
// error_counters.sv  Errored word counts of the receive lanes
// ----------------------------------------------------------------------------

module error_counters
  import cerd2d_pkg::*;
(
  // forwarded word clock domain
  input  logic                  clk32,
  input  logic                  reset32,
  input  logic [LANES-1:0]      word_error,

  // local clock domain
  input  logic                  clk,
  input  logic                  reset,
  input  logic                  link_up,
  input  logic [4:0]            lane,
  output logic [4:0]            count_lane,
  output logic [ERROR_BITS-1:0] count
);

  logic                              counting;
  logic [LANES-1:0][ERROR_BITS-1:0] counters;
  logic [ERROR_BITS-1:0]            selected;
  logic [ERROR_BITS-1:0]            held;
  logic                              request;
  logic                              request_sync;
  logic [4:0]                        request_lane;
  logic                              answer;
  logic                              answer_sync;
  logic                              answer_seen;

  // ---- counters in the forwarded domain
  // The counters are held at zero outside link up, which also clears them
  // while reset32 holds the synchronised link_up low, so they carry no reset.
  sync_bit link_synchroniser (.clk(clk32), .reset(reset32), .level_in(link_up), .level_out(counting));

  always_ff @(posedge clk32)
    for (int index = 0; index < LANES; index++)
      if (!counting)
        counters[index] <= '0;
      else if (word_error[index] && !(&counters[index]))
        counters[index] <= counters[index] + 1'b1;

  // ---- snapshot of the requested lane
  // request_lane is held while a request is pending, so it crosses without a
  // synchroniser. A lane number above the last lane selects nothing.
  sync_bit request_synchroniser (.clk(clk32), .reset(reset32), .level_in(request), .level_out(request_sync));

  always_comb begin
    selected = '0;
    for (int index = 0; index < LANES; index++)
      if (request_lane == 5'(index))
        selected = counters[index];
  end

  always_ff @(posedge clk32)
    if (request_sync != answer)
      held <= selected;

  always_ff @(posedge clk32 or posedge reset32)
    if (reset32)
      answer <= 1'b0;
    else
      answer <= request_sync;

  // ---- local side of the handshake
  // held is written with the answer toggle and stays still until the next
  // request, so it is taken once the synchronised answer changes. A new
  // request follows every answer.
  sync_bit answer_synchroniser (.clk(clk), .reset(reset), .level_in(answer), .level_out(answer_sync));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      request      <= 1'b0;
      request_lane <= '0;
      answer_seen  <= 1'b0;
      count_lane   <= '0;
      count        <= '0;
    end else begin
      answer_seen <= answer_sync;
      if (answer_sync != answer_seen) begin
        count      <= held;
        count_lane <= request_lane;
      end
      if (answer_sync == request) begin
        request      <= ~request;
        request_lane <= lane;
      end
    end

endmodule
