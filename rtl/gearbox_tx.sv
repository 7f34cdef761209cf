// ----------------------------------------------------------------------------
// gearbox_tx.sv  32-bit word to two 16-bit lane words
// ----------------------------------------------------------------------------

// The word is taken on every other clk16 edge, whichever phase the divider
// came out of reset in. Either phase sends each word once and in order, and
// the path from the word clock is a full clk16 period.
module gearbox_tx (
  input  logic        clk16,
  input  logic        reset16,
  input  logic [31:0] word,
  output logic [15:0] lane_word
);

  logic        phase;
  logic [15:0] upper;

  always_ff @(posedge clk16 or posedge reset16)
    if (reset16) begin
      phase     <= 1'b0;
      upper     <= '0;
      lane_word <= '0;
    end else begin
      phase <= ~phase;
      if (!phase) begin
        lane_word <= word[15:0];
        upper     <= word[31:16];
      end else
        lane_word <= upper;
    end

endmodule
