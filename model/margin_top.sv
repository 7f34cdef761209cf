// ----------------------------------------------------------------------------
// margin_top.sv  Model eye and timing margin of the trained lanes
// ----------------------------------------------------------------------------

module margin_top;

  import cerd2d_model_pkg::*;
  import cerd2d_eye_pkg::*;

  localparam int IN_USE = 16;

  string params_path;
  string codes_path;
  int    lane_code  [LANES];
  bit    lane_used  [LANES];

  // ==========================================================================
  // Codes file from training
  // ==========================================================================

  function automatic void read_codes(string path);
    int    fd;
    int    count;
    int    line_number;
    int    lane;
    int    used;
    string text;
    bit    seen [LANES];
    bit    status_seen;

    fd = $fopen(path, "r");
    assert (fd != 0) else $fatal(1, "cannot open codes file '%s'", path);
    foreach (seen[k]) seen[k] = 1'b0;
    status_seen = 1'b0;
    line_number = 0;
    while ($fgets(text, fd) > 0) begin
      line_number++;
      count = split(text);
      if (count == 0 || tokens[0][0] == "#") continue;
      if (tokens[0] == "status") begin
        assert (count >= 2 && tokens[1] == "LINKUP")
          else $fatal(1, "%s:%0d: training did not link up: %s", path, line_number, text);
        status_seen = 1'b1;
      end else if (tokens[0] == "lane") begin
        assert (count == 5)
          else $fatal(1, "%s:%0d: expected 'lane physical code in_use skew_ps'", path,
                      line_number);
        lane = int_token(tokens[1], path, line_number);
        assert (lane >= 0 && lane < LANES) else $fatal(1, "%s:%0d: lane %0d", path, line_number, lane);
        assert (!seen[lane]) else $fatal(1, "%s:%0d: lane %0d given twice", path, line_number, lane);
        seen[lane] = 1'b1;
        lane_code[lane] = int_token(tokens[2], path, line_number);
        assert (lane_code[lane] >= 0 && lane_code[lane] < CODES)
          else $fatal(1, "%s:%0d: code %0d out of range", path, line_number, lane_code[lane]);
        used = int_token(tokens[3], path, line_number);
        assert (used == 0 || used == 1)
          else $fatal(1, "%s:%0d: in_use must be 0 or 1", path, line_number);
        lane_used[lane] = used[0];
        lane_skew_ps[lane] = real_token(tokens[4], path, line_number);
      end else
        $fatal(1, "%s:%0d: unknown line '%s'", path, line_number, tokens[0]);
    end
    $fclose(fd);
    assert (status_seen) else $fatal(1, "%s: no status line", path);
    for (int k = 0; k < LANES; k++) assert (seen[k]) else $fatal(1, "%s: no line for lane %0d", path, k);
    count = 0;
    for (int k = 0; k < LANES; k++) count += lane_used[k] ? 1 : 0;
    assert (count == IN_USE) else $fatal(1, "%s: %0d lanes in use, not %0d", path, count, IN_USE);
    assert (lane_used[0]) else $fatal(1, "%s: lane 0, the transistor slice, is not in use", path);
    assert (lane_skew_ps[0] == 0.0) else $fatal(1, "%s: lane 0 carries a skew", path);
  endfunction

  // ==========================================================================
  // Run
  // ==========================================================================

  initial begin : run
    int  width_first;
    int  width_second;
    int  height_first;
    int  height_second;
    real left;
    real right;
    real centre;
    real width_ui;
    real height_v;
    real open_left  [2];
    real open_right [2];
    real level;
    real margin;
    real worst;
    real worst_sampler [2];
    real lane_worst;
    int  worst_lane;
    int  worst_side;
    bit  with_codes;
    string sampler_name;

    assert ($value$plusargs("params=%s", params_path)) else $fatal(1, "+params=FILE is missing");
    with_codes = $value$plusargs("codes=%s", codes_path);
    clear_knobs();
    load(params_path);
    build_waves();

    // ---- eye at the reference, worst aggressor shifts for width and height
    worst_width_shifts(width_first, width_second);
    find_crossings(width_first, width_second, vref_v, 0.0);
    eye_edges(left, right);
    width_ui = (right - left) / ui_ps;
    centre = (left + right) / 2.0;
    worst_height_shifts(centre - $floor(centre / ui_ps) * ui_ps, height_first, height_second);
    height_v = eye_height(height_first, height_second, centre - $floor(centre / ui_ps) * ui_ps,
                          vref_v);
    assert (!is_nan(width_ui) && width_ui >= 0.0 && width_ui <= 1.0)
      else $fatal(1, "eye width %g UI is not a width", width_ui);
    assert (!is_nan(height_v)) else $fatal(1, "eye height is not a number");

    $display("aggressor_shift_a = %0d", width_first);
    $display("aggressor_shift_b = %0d", width_second);
    $display("aggressor_height_shift_a = %0d", height_first);
    $display("aggressor_height_shift_b = %0d", height_second);
    $display("eye_width_ui = %.4f", width_ui);
    $display("eye_left_ps = %.3f", left);
    $display("eye_right_ps = %.3f", right);
    $display("eye_height_mv = %.2f", height_v * 1.0e3);
    $display("tail_multiple = %.4f", tail_multiple(ber));

    if (with_codes) begin
      read_codes(codes_path);

      // ---- bathtub edges with the sampler offset at +3 and -3 sigma
      for (int side = 0; side < 2; side++) begin
        level = vref_v + (side == 0 ? -offset_3sigma_v : offset_3sigma_v);
        find_crossings(width_first, width_second, level, aperture_split_ps);
        eye_edges(left, right);
        bathtub(left, right, rj_rms_ps, ber, aperture_width_ps, open_left[side],
                open_right[side]);
        $display("# offset %s3 sigma: crossings %.3f to %.3f ps, bathtub %.3f to %.3f ps",
                 side == 0 ? "+" : "-", left, right, open_left[side], open_right[side]);
      end

      // ---- every lane in use, both samplers, both offsets
      worst = 1.0e9;
      worst_lane = -1;
      worst_side = -1;
      worst_sampler[0] = 1.0e9;
      worst_sampler[1] = 1.0e9;
      for (int lane = 0; lane < LANES; lane++) begin
        if (!lane_used[lane]) continue;
        for (int odd = 0; odd < 2; odd++) begin
          lane_worst = 1.0e9;
          for (int side = 0; side < 2; side++) begin
            margin = margin_ui(sampling_phase_ps(lane_skew_ps[lane], lane_code[lane][5:0], odd[0]),
                               open_left[side], open_right[side]);
            assert (!is_nan(margin)) else $fatal(1, "margin of lane %0d is not a number", lane);
            if (margin < lane_worst) lane_worst = margin;
          end
          $display("# lane %0d %s code %0d skew %.2f ps phase %.2f ps margin %.4f UI", lane,
                   odd == 1 ? "odd " : "even", lane_code[lane],
                   lane_skew_ps[lane], sampling_phase_ps(lane_skew_ps[lane], lane_code[lane][5:0],
                   odd[0]), lane_worst);
          if (lane_worst < worst_sampler[odd]) worst_sampler[odd] = lane_worst;
          if (lane_worst < worst) begin
            worst = lane_worst;
            worst_lane = lane;
            worst_side = odd;
          end
        end
      end
      assert (worst_lane >= 0) else $fatal(1, "no lane in use");

      $display("margin_ui = %.4f", worst);
      $display("margin_even_ui = %.4f", worst_sampler[0]);
      $display("margin_odd_ui = %.4f", worst_sampler[1]);
      $display("worst_lane = %0d", worst_lane);
      sampler_name = worst_side == 1 ? "odd" : "even";
      $display("worst_sampler = %s", sampler_name);
      $display("code_lane0 = %0d", lane_code[0]);
    end
    $display("model run done");
    $finish;
  end

endmodule
