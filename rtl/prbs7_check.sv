// ----------------------------------------------------------------------------
// prbs7_check.sv  Self-synchronising PRBS7 checker with error counter
// ----------------------------------------------------------------------------

module prbs7_check (
  input  logic        clk,
  input  logic        reset,
  input  logic [31:0] word,
  input  logic        clear,
  input  logic        enable,
  output logic [7:0]  error_words,
  output logic        zero_run
);

  logic [6:0]  history;
  logic [38:0] stream;
  logic [31:0] errors;
  logic        zeros;

  assign stream = {word, history};

  // Each bit is predicted from the received bits six and seven back, so the
  // checker locks to any phase of the sequence after seven bits.
  always_comb begin
    errors = '0;
    zeros  = 1'b0;
    for (int i = 0; i < 32; i++)
      errors[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];
    for (int i = 1; i <= 32; i++)
      if (stream[i +: 7] == 7'd0)
        zeros = 1'b1;
  end

  // A lane stuck at 0 predicts itself without error, and PRBS7 never holds
  // seven zeros, so a run of seven zeros fails the window too.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      history     <= '0;
      error_words <= '0;
      zero_run    <= 1'b0;
    end else begin
      history <= word[31:25];
      if (clear) begin
        error_words <= '0;
        zero_run    <= 1'b0;
      end else if (enable) begin
        if (|errors && error_words != 8'hFF)
          error_words <= error_words + 8'd1;
        if (zeros)
          zero_run <= 1'b1;
      end
    end

endmodule
