// ----------------------------------------------------------------------------
// cells_known.sv  Small tops with a known asap7 cell count
// ----------------------------------------------------------------------------

// eight flip-flops without reset and one XOR2 for each: 16 cells
module known_register (
  input  logic       clk,
  input  logic [7:0] d,
  output logic [7:0] q
);

  always_ff @(posedge clk)
    q <= d ^ {d[0], d[7:1]};

endmodule

// eight flip-flops with asynchronous reset: 24 cells
// Each maps to DFFASRHQNx1 with one inverter on its reset and one on its
// output, and the script's opt_clean merges no inverters.
module known_reset_register (
  input  logic       clk,
  input  logic       reset,
  input  logic [7:0] d,
  output logic [7:0] q
);

  always_ff @(posedge clk or posedge reset)
    if (reset)
      q <= '0;
    else
      q <= d;

endmodule
