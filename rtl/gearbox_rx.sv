// ----------------------------------------------------------------------------
// gearbox_rx.sv  Two 16-bit lane words to one 32-bit word
// ----------------------------------------------------------------------------

// Each clk32 edge takes the last two lane words, at either divider phase, so
// the stream stays whole and the word boundary is found later by the bit
// slip. The registers carry data only and need no reset.
// The lane word is taken on the falling edge of clk16, half a period after
// the demux launches it, so the clock tree's insertion delay costs the input
// no hold repair. From there the crossing to clk32 is register to register.
// clk32 is clk16 divided by 2 from the same source, so the pair is timed as
// synchronous clocks and the hold of the rising-edge pair rests on their
// skew.
module gearbox_rx (
  input  logic        clk16,
  input  logic        clk32,
  input  logic [15:0] lane_word,
  output logic [31:0] word
);

  logic [15:0] current;   // the last lane word
  logic [15:0] lower;     // the lane word before it

  always_ff @(negedge clk16)
    current <= lane_word;

  always_ff @(posedge clk16)
    lower <= current;

  always_ff @(posedge clk32)
    word <= {current, lower};

endmodule
