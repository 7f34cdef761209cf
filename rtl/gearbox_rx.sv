// ----------------------------------------------------------------------------
// gearbox_rx.sv  Two 16-bit lane words to one 32-bit word
// ----------------------------------------------------------------------------

// Each clk32 edge takes the present lane word and the one before it, at
// either divider phase, so the stream stays whole and the word boundary is
// found later by the bit slip. Both registers carry data only and need no
// reset.
module gearbox_rx (
  input  logic        clk16,
  input  logic        clk32,
  input  logic [15:0] lane_word,
  output logic [31:0] word
);

  logic [15:0] lower;   // the lane word before the present one

  always_ff @(posedge clk16)
    lower <= lane_word;

  always_ff @(posedge clk32)
    word <= {lane_word, lower};

endmodule
