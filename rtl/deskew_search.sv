// ----------------------------------------------------------------------------
// deskew_search.sv  One sweep engine for every lane's deskew code
// ----------------------------------------------------------------------------

module deskew_search
  import cerd2d_pkg::*;
(
  input  logic                  clk,
  input  logic                  reset,
  input  logic                  clear,
  input  logic                  step,
  input  logic [5:0]            code,
  input  logic [LANES-1:0]      fail,
  input  logic [5:0]            min_width,
  input  logic [6:0]            ui_codes,
  output logic [LANES-1:0][5:0] chosen,
  output logic [LANES-1:0]      found
);

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    search_lane tracker (
      .clk       (clk),
      .reset     (reset),
      .clear     (clear),
      .step      (step),
      .code      (code),
      .pass      (!fail[lane]),
      .min_width (min_width),
      .ui_codes  (ui_codes),
      .chosen    (chosen[lane]),
      .found     (found[lane])
    );
  end

endmodule
