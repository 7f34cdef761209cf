// ----------------------------------------------------------------------------
// sync_bit.sv  Two-flop synchroniser for one level
// ----------------------------------------------------------------------------

module sync_bit (
  input  logic clk,
  input  logic reset,
  input  logic level_in,
  output logic level_out
);

  logic [1:0] stages;

  always_ff @(posedge clk or posedge reset)
    if (reset)
      stages <= 2'b00;
    else
      stages <= {stages[0], level_in};

  assign level_out = stages[1];

endmodule
