// ----------------------------------------------------------------------------
// deskew_search.sv  Run trackers and shared code chooser of every lane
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
  output logic [LANES-1:0]      found,
  output logic                  ready
);

  logic [LANES-1:0]      in_run;
  logic [LANES-1:0][5:0] run_start;
  logic [LANES-1:0][5:0] best_end;
  logic [LANES-1:0][5:0] best_width;
  logic [LANES-1:0][5:0] low_width;

  logic                  choosing;
  logic                  shifting;
  logic [LANES-1:0]      pick;
  logic                  picked_in_run;
  logic [5:0]            picked_run_start;
  logic [5:0]            picked_best_end;
  logic [5:0]            picked_best_width;
  logic [5:0]            picked_low_width;
  logic [5:0]            choice;
  logic                  kept_any;

  // ---- trackers
  for (genvar index = 0; index < LANES; index++) begin : g_lane
    search_lane tracker (
      .clk          (clk),
      .clear        (clear),
      .step         (step),
      .code         (code),
      .pass         (!fail[index]),
      .min_width    (min_width),
      .in_run       (in_run[index]),
      .run_start    (run_start[index]),
      .best_end     (best_end[index]),
      .best_width   (best_width[index]),
      .low_width    (low_width[index])
    );
  end

  // ---- registers of the picked lane
  // They are registered before the choice, so the choice of a lane is held
  // a cycle after its pick. They carry data only and need no reset.
  always_ff @(posedge clk) begin
    logic       in_run_or;
    logic [5:0] run_start_or;
    logic [5:0] best_end_or;
    logic [5:0] best_width_or;
    logic [5:0] low_width_or;
    in_run_or     = 1'b0;
    run_start_or  = '0;
    best_end_or   = '0;
    best_width_or = '0;
    low_width_or  = '0;
    for (int index = 0; index < LANES; index++) begin
      in_run_or     = in_run_or     | pick[index] & in_run[index];
      run_start_or  = run_start_or  | {6{pick[index]}} & run_start[index];
      best_end_or   = best_end_or   | {6{pick[index]}} & best_end[index];
      best_width_or = best_width_or | {6{pick[index]}} & best_width[index];
      low_width_or  = low_width_or  | {6{pick[index]}} & low_width[index];
    end
    picked_in_run     <= in_run_or;
    picked_run_start  <= run_start_or;
    picked_best_end   <= best_end_or;
    picked_best_width <= best_width_or;
    picked_low_width  <= low_width_or;
  end

  // ---- code choice of the picked lane
  // With no bounded run the eye is placed half a UI from the centre of the
  // failing gap between the cut-off runs, on the side of the wider run. Its
  // own centre would sit near the cut, since the run's far edge is unseen.
  // A run too narrow to be chosen still bounds the gap when it touches the
  // end of the range, because it is the edge of the next eye.
  // The eye centre cannot lie nearer the gap than the middle of the part of
  // the run that is seen, so the code is clamped to that middle. A short UI
  // register or a misjudged gap would otherwise leave it on the eye's edge.
  always_comb begin
    logic       high_seen;
    logic [5:0] high_start;
    logic [6:0] high_width;
    logic [5:0] low;
    logic       low_valid;
    logic       high_valid;
    logic       use_high;
    logic [7:0] twice_centre;
    logic [8:0] target;
    logic [5:0] high_middle;
    logic [5:0] low_middle;

    high_seen    = picked_in_run;
    high_start   = picked_run_start;
    high_width   = 7'd64 - 7'(high_start);
    low          = picked_low_width;
    low_valid    = low != 6'd0 && low >= min_width;
    high_valid   = high_seen && high_width >= 7'(min_width);
    twice_centre = 8'(low) + (high_seen ? 8'(7'(high_start) - 7'd1) : 8'(LAST_CODE));
    use_high     = high_valid && (!low_valid || high_width >= 7'(low));
    high_middle  = 6'((7'(high_start) + 7'(LAST_CODE)) >> 1);
    low_middle   = (low - 6'd1) >> 1;
    kept_any     = picked_best_width != 6'd0 || low_valid || high_valid;
    target       = '0;
    choice       = '0;

    // bounded run, every code passing, cut-off runs
    if (picked_best_width != 6'd0) begin
      choice = picked_best_end - (picked_best_width >> 1);
    end else if (high_seen && high_start == 6'd0) begin
      choice = 6'(LAST_CODE / 2);
    end else if (use_high) begin
      target = (9'(twice_centre) + 9'(ui_codes)) >> 1;
      if (target > 9'(LAST_CODE))
        choice = 6'(LAST_CODE);
      else if (target < 9'(high_middle))
        choice = high_middle;
      else
        choice = 6'(target);
    end else if (low_valid) begin
      if (9'(twice_centre) <= 9'(ui_codes))
        choice = '0;
      else begin
        target = (9'(twice_centre) - 9'(ui_codes)) >> 1;
        choice = target > 9'(low_middle) ? low_middle : 6'(target);
      end
    end
  end

  // ---- serial pass over the lanes after the last step
  // pick holds a single 1 on the lane being chosen, from lane 0 up. It is
  // read only while choosing, so it needs no reset.
  always_ff @(posedge clk)
    if (step && code == 6'(LAST_CODE))
      pick <= LANES'(1);
    else
      pick <= pick << 1;

  // The results shift a cycle behind the picks, and ready rises with the
  // last shift.
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      choosing <= 1'b0;
      shifting <= 1'b0;
      ready    <= 1'b0;
    end else if (clear) begin
      choosing <= 1'b0;
      shifting <= 1'b0;
      ready    <= 1'b0;
    end else begin
      shifting <= choosing;
      if (step && code == 6'(LAST_CODE)) begin
        choosing <= 1'b1;
        ready    <= 1'b0;
      end else if (choosing && pick[LANES-1])
        choosing <= 1'b0;
      else if (shifting && !choosing)
        ready <= 1'b1;
    end

  // Each lane's result enters at the top and reaches its own place after the
  // last lane. The results need no reset, since ready guards them.
  always_ff @(posedge clk)
    if (shifting) begin
      chosen <= {choice, chosen[LANES-1:1]};
      found  <= {kept_any, found[LANES-1:1]};
    end

endmodule
