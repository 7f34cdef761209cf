// ----------------------------------------------------------------------------
// prbs7_gen.sv  Parallel PRBS7 generator, 32 bits a word
// ----------------------------------------------------------------------------

module prbs7_gen (
  input  logic        clk,
  input  logic        reset,
  output logic [31:0] word
);

  // history[6] is the last bit sent, history[0] the one seven bits back
  logic [6:0]  history;
  logic [38:0] stream;

  // x^7 + x^6 + 1, bit 0 sent first
  always_comb begin
    stream       = '0;
    stream[6:0]  = history;
    for (int i = 0; i < 32; i++)
      stream[i + 7] = stream[i + 1] ^ stream[i];
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      history <= 7'h7F;
      word    <= '0;
    end else begin
      history <= stream[38:32];
      word    <= stream[38:7];
    end

endmodule
