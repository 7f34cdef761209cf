// ----------------------------------------------------------------------------
// prbs7_check.sv  Self-synchronising PRBS7 checker of one lane
// ----------------------------------------------------------------------------

module prbs7_check (
  input  logic        clk,
  input  logic [31:0] word,
  input  logic        clear,
  input  logic        enable,
  output logic        error,
  output logic        failed
);

  logic [6:0]  history;   // the prediction reaches seven bits back
  logic [38:0] stream;
  logic [31:0] errors;

  assign stream = {word, history};

  // Each bit is predicted from the received bits six and seven back, so the
  // checker locks to any phase of the sequence after seven bits.
  always_comb
    for (int i = 0; i < 32; i++)
      errors[i] = stream[i + 7] ^ stream[i + 1] ^ stream[i];

  always_ff @(posedge clk)
    history <= word[31:25];

  // ---- errored word
  // A lane stuck at 0 predicts itself without error, and PRBS7 never holds
  // seven zeros, so seven zeros count as an error too. In a word without
  // errors every bit follows from any seven, so seven zeros anywhere mean
  // that the first seven are zero, and only those are tested.
  assign error = |errors || stream[7:1] == 7'd0;

  // ---- window result
  // One flag holds the result, since an operation reads only whether the
  // window failed. It needs no reset, because clear starts every window
  // that is read.
  always_ff @(posedge clk)
    if (clear)
      failed <= 1'b0;
    else if (enable && error)
      failed <= 1'b1;

endmodule
