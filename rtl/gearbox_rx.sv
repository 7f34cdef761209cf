// ----------------------------------------------------------------------------
// gearbox_rx.sv  Two 16-bit lane words to one 32-bit word
// ----------------------------------------------------------------------------

// Each clk32 edge takes the last two lane words, at either divider phase, so
// the stream stays whole and the word boundary is found later by the bit
// slip. The registers carry data only and need no reset.
// The lane word is registered on clk16 before clk32 takes it, so the
// crossing is register to register. clk32 is clk16 divided by 2 from the
// same source, so the pair is timed as synchronous clocks and its hold
// rests on their skew.
module gearbox_rx (
  input  logic        clk16,
  input  logic        clk32,
  input  logic [15:0] lane_word,
  output logic [31:0] word
);

  logic [15:0] current;   // the last lane word
  logic [15:0] lower;     // the lane word before it

  always_ff @(posedge clk16) begin
    current <= lane_word;
    lower   <= current;
  end

  always_ff @(posedge clk32)
    word <= {current, lower};

endmodule
