// ----------------------------------------------------------------------------
// clock_monitor.sv  Forwarded clock activity seen from the local clock
// ----------------------------------------------------------------------------

// The toggle is the forwarded clock divided by 128. It changes every four
// local cycles, so a window of 256 cycles sees about 64 changes, and the
// clock counts as present from 32 on.
module clock_monitor #(
  parameter int WINDOW  = 256,
  parameter int PRESENT = 32
) (
  input  logic       clk,
  input  logic       reset,
  input  logic       toggle,
  output logic [8:0] changes,
  output logic       clock_ok
);

  logic       toggle_sync;
  logic       toggle_last;
  logic [7:0] cycle;
  logic [8:0] count;

  sync_bit toggle_synchroniser (.clk(clk), .reset(reset), .level_in(toggle), .level_out(toggle_sync));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      toggle_last <= 1'b0;
      cycle       <= '0;
      count       <= '0;
      changes     <= '0;
      clock_ok    <= 1'b0;
    end else begin
      toggle_last <= toggle_sync;
      cycle       <= cycle + 8'd1;
      if (cycle == 8'(WINDOW - 1)) begin
        changes  <= count + 9'(toggle_sync != toggle_last);
        clock_ok <= count + 9'(toggle_sync != toggle_last) >= 9'(PRESENT);
        count    <= '0;
      end else if (toggle_sync != toggle_last)
        count <= count + 9'd1;
    end

endmodule
