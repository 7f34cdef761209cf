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

  logic [31:0] previous;   // the slip reaches 31 bits into the word before
  logic [31:0] delayed;    // one word, the most that alignment delays a lane
  logic [62:0] window;
  logic [46:0] by16;
  logic [38:0] by8;
  logic [34:0] by4;
  logic [32:0] by2;
  logic [4:0]  slip;       // 32 positions, one word
  logic [4:0]  slip_n;
  logic        searching;
  logic        delay;
  logic        delay_n;

  // ---- bit slip, largest step first
  // The slip and the delay are also held inverted, so that every selected
  // bit maps to one AND-OR cell instead of a mux built from two.
  assign window  = {word_in[30:0], previous};
  assign by16    = {47{slip[4]}} & window[62:16] | {47{slip_n[4]}} & window[46:0];
  assign by8     = {39{slip[3]}} & by16[46:8]    | {39{slip_n[3]}} & by16[38:0];
  assign by4     = {35{slip[2]}} & by8[38:4]     | {35{slip_n[2]}} & by8[34:0];
  assign by2     = {33{slip[1]}} & by4[34:2]     | {33{slip_n[1]}} & by4[32:0];
  assign slipped = {32{slip[0]}} & by2[32:1]     | {32{slip_n[0]}} & by2[31:0];

  // ---- marker search, one slip a word
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      slip      <= '0;
      slip_n    <= '1;
      searching <= 1'b0;
      locked    <= 1'b0;
    end else if (search) begin
      slip      <= '0;
      slip_n    <= '1;
      searching <= 1'b1;
      locked    <= 1'b0;
    end else if (searching) begin
      if (slipped[24:0] == MARKER) begin
        searching <= 1'b0;
        locked    <= 1'b1;
      end else if (slip == 5'd31)
        searching <= 1'b0;
      else begin
        slip   <= slip + 5'd1;
        slip_n <= ~(slip + 5'd1);
      end
    end

  // ---- word delay
  // The aligned word is registered here, so that the checker, the verify
  // compare and the word interface start from a register and not from the
  // bit slip. Only the slip and the delay carry a reset, so that the word is
  // defined once reset has flushed the data registers.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      delay   <= 1'b0;
      delay_n <= 1'b1;
    end else if (search) begin
      delay   <= 1'b0;
      delay_n <= 1'b1;
    end else if (delay_load) begin
      delay   <= delay_value;
      delay_n <= !delay_value;
    end

  always_ff @(posedge clk) begin
    previous <= word_in;
    delayed  <= slipped;
    word_out <= {32{delay}} & delayed | {32{delay_n}} & slipped;
  end

endmodule
