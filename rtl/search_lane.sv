// ----------------------------------------------------------------------------
// search_lane.sv  Passing-run tracker of one lane
// ----------------------------------------------------------------------------

// The registers carry no reset, because clear starts every sweep and the
// chooser reads them only after the last step.
module search_lane
  import cerd2d_pkg::*;
(
  input  logic       clk,
  input  logic       clear,
  input  logic       step,
  input  logic [5:0] code,
  input  logic       pass,
  input  logic [5:0] min_width,
  output logic       in_run,
  output logic [5:0] run_start,
  output logic [5:0] best_end,
  output logic [5:0] best_width,
  output logic [5:0] low_width
);

  logic       ends;
  logic [5:0] width;
  logic       wider;
  logic       nearer;

  // ---- run ending at this failing code
  // run_start moves past every failing code, so it is the start of the run
  // that a passing code joins. Only runs bounded at both ends are kept here.
  // The run from code 0 leaves its width, and the run still open after code
  // 63 is the one cut off there.
  assign ends  = step && !pass && in_run;
  assign width = code - run_start;
  assign wider = width > best_width;

  // A new run lies above the best, so at equal width it is nearer the
  // middle code exactly when its start and the best's end sum below 63.
  assign nearer = width == best_width && run_start < ~best_end;

  always_ff @(posedge clk)
    if (clear) begin
      in_run     <= 1'b0;
      run_start  <= '0;
      best_width <= '0;
      low_width  <= '0;
    end else if (step) begin
      in_run <= pass;
      if (!pass)
        run_start <= code + 6'd1;

      if (ends && run_start == 6'd0)
        low_width <= width;
      else if (ends && width >= min_width && (wider || nearer)) begin
        best_end   <= code - 6'd1;
        best_width <= width;
      end
    end

endmodule
