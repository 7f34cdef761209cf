// ----------------------------------------------------------------------------
// search_lane.sv  Passing-run tracker and code choice of one lane
// ----------------------------------------------------------------------------

module search_lane
  import cerd2d_pkg::*;
(
  input  logic       clk,
  input  logic       reset,
  input  logic       clear,
  input  logic       step,
  input  logic [5:0] code,
  input  logic       pass,
  input  logic [5:0] min_width,
  input  logic [6:0] ui_codes,
  output logic [5:0] chosen,
  output logic       found
);

  logic       in_run;
  logic [5:0] run_start;
  logic       best_valid;
  logic       best_bounded;
  logic [5:0] best_start;
  logic [5:0] best_end;
  logic       low_seen;
  logic [5:0] low_end;
  logic       high_seen;
  logic [5:0] high_start;
  logic       low_valid;
  logic       high_valid;

  logic       ends;
  logic [5:0] start;
  logic [5:0] finish;
  logic [6:0] width;
  logic [6:0] best_width;
  logic       kept;
  logic       bounded;
  logic       better;

  // twice the distance of a run's centre from the middle of the range
  function automatic logic [6:0] off_middle(input logic [5:0] first, input logic [5:0] last);
    logic [6:0] sum;
    sum = 7'(first) + 7'(last);
    return sum >= 7'd63 ? sum - 7'd63 : 7'd63 - sum;
  endfunction

  // ---- run ending at this code
  always_comb begin
    ends   = 1'b0;
    start  = in_run ? run_start : code;
    finish = code;
    if (step) begin
      if (pass && code == 6'(LAST_CODE))
        ends = 1'b1;
      else if (!pass && in_run) begin
        ends   = 1'b1;
        finish = code - 6'd1;
      end
    end

    width      = 7'(finish) - 7'(start) + 7'd1;
    best_width = 7'(best_end) - 7'(best_start) + 7'd1;
    kept       = ends && width >= 7'(min_width);
    bounded    = start != 6'd0 && finish != 6'(LAST_CODE);

    // bounded first, then the wider run, then the run nearer the middle code
    if (!best_valid)
      better = 1'b1;
    else if (bounded != best_bounded)
      better = bounded;
    else if (width != best_width)
      better = width > best_width;
    else
      better = off_middle(start, finish) < off_middle(best_start, best_end);
  end

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      in_run       <= 1'b0;
      run_start    <= '0;
      best_valid   <= 1'b0;
      best_bounded <= 1'b0;
      best_start   <= '0;
      best_end     <= '0;
      low_seen     <= 1'b0;
      low_end      <= '0;
      high_seen    <= 1'b0;
      high_start   <= '0;
    end else if (clear) begin
      in_run     <= 1'b0;
      best_valid <= 1'b0;
      low_seen   <= 1'b0;
      high_seen  <= 1'b0;
    end else if (step) begin
      if (pass && !in_run) begin
        in_run    <= 1'b1;
        run_start <= code;
      end else if (!pass)
        in_run <= 1'b0;

      if (kept && better) begin
        best_valid   <= 1'b1;
        best_bounded <= bounded;
        best_start   <= start;
        best_end     <= finish;
      end
      if (ends && start == 6'd0) begin
        low_seen <= 1'b1;
        low_end  <= finish;
      end
      if (ends && finish == 6'(LAST_CODE)) begin
        high_seen  <= 1'b1;
        high_start <= start;
      end
    end

  // ---- code choice
  // With no bounded run the eye is placed half a UI from the centre of the
  // failing gap between the cut-off runs, on the side of the wider run. Its
  // own centre would sit near the cut, since the run's far edge is unseen.
  // A run too narrow to be chosen still bounds the gap when it touches the
  // end of the range, because it is the edge of the next eye.
  // The eye centre cannot lie nearer the gap than the middle of the part of
  // the run that is seen, so the code is clamped to that middle. A short UI
  // register or a misjudged gap would otherwise leave it on the eye's edge.
  assign low_valid  = low_seen && 7'(low_end) + 7'd1 >= 7'(min_width);
  assign high_valid = high_seen && 7'd64 - 7'(high_start) >= 7'(min_width);

  always_comb begin
    logic [6:0] gap_low;
    logic [6:0] gap_high;
    logic [7:0] twice_centre;
    logic [8:0] target;
    logic       use_high;
    logic [5:0] high_middle;
    logic [5:0] low_middle;

    gap_low      = low_seen  ? 7'(low_end) + 7'd1 : 7'd0;
    gap_high     = high_seen ? 7'(high_start) - 7'd1 : 7'(LAST_CODE);
    twice_centre = 8'(gap_low) + 8'(gap_high);
    use_high     = high_valid && (!low_valid || 7'd64 - 7'(high_start) >= 7'(low_end) + 7'd1);
    high_middle  = 6'((7'(high_start) + 7'(LAST_CODE)) >> 1);
    low_middle   = low_end >> 1;
    target       = '0;
    chosen       = '0;

    if (best_valid && (best_bounded || (low_valid && low_end == 6'(LAST_CODE)))) begin
      chosen = 6'((7'(best_start) + 7'(best_end)) >> 1);
    end else if (use_high) begin
      target = (9'(twice_centre) + 9'(ui_codes)) >> 1;
      if (target > 9'(LAST_CODE))
        chosen = 6'(LAST_CODE);
      else if (target < 9'(high_middle))
        chosen = high_middle;
      else
        chosen = 6'(target);
    end else if (low_valid) begin
      if (9'(twice_centre) <= 9'(ui_codes))
        chosen = '0;
      else begin
        target = (9'(twice_centre) - 9'(ui_codes)) >> 1;
        chosen = target > 9'(low_middle) ? low_middle : 6'(target);
      end
    end
  end

  assign found = best_valid;

endmodule
