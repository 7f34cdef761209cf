// ----------------------------------------------------------------------------
// gearbox_rx.sv  Two 16-bit lane words to one 32-bit word
// ----------------------------------------------------------------------------

// The pair changes on every other clk16 edge and is taken once by each clk32
// edge at either divider phase. The word boundary this leaves is found later
// by the bit slip.
module gearbox_rx (
  input  logic        clk16,
  input  logic        reset16,
  input  logic        clk32,
  input  logic        reset32,
  input  logic [15:0] lane_word,
  output logic [31:0] word
);

  logic        phase;
  logic [15:0] lower;
  logic [31:0] pair;

  always_ff @(posedge clk16 or posedge reset16)
    if (reset16) begin
      phase <= 1'b0;
      lower <= '0;
      pair  <= '0;
    end else begin
      phase <= ~phase;
      if (!phase)
        lower <= lane_word;
      else
        pair <= {lane_word, lower};
    end

  always_ff @(posedge clk32 or posedge reset32)
    if (reset32)
      word <= '0;
    else
      word <= pair;

endmodule
