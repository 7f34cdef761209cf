// ----------------------------------------------------------------------------
// lane_align.sv  Bit slip and word delay of one receive lane
// ----------------------------------------------------------------------------

module lane_align
  import cerd2d_pkg::*;
(
  input  logic        clk,
  input  logic        reset,
  input  logic [31:0] word_in,
  input  logic        search,
  input  logic        delay_load,
  input  logic        delay_value,
  output logic [31:0] slipped,
  output logic        locked,
  output logic [31:0] word_out
);

  logic [31:0] previous;
  logic [31:0] delayed;
  logic [63:0] window;
  logic [4:0]  slip;
  logic        searching;
  logic        delay;

  assign window  = {word_in, previous};
  assign slipped = window[{1'b0, slip} +: 32];

  // ---- marker search, one slip a word
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      slip      <= '0;
      searching <= 1'b0;
      locked    <= 1'b0;
    end else if (search) begin
      slip      <= '0;
      searching <= 1'b1;
      locked    <= 1'b0;
    end else if (searching) begin
      if (slipped[24:0] == MARKER) begin
        searching <= 1'b0;
        locked    <= 1'b1;
      end else if (slip == 5'd31)
        searching <= 1'b0;
      else
        slip <= slip + 5'd1;
    end

  // ---- word delay
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      previous <= '0;
      delayed  <= '0;
      delay    <= 1'b0;
      word_out <= '0;
    end else begin
      previous <= word_in;
      delayed  <= slipped;
      if (search)
        delay <= 1'b0;
      else if (delay_load)
        delay <= delay_value;
      word_out <= delay ? delayed : slipped;
    end

endmodule
