// ----------------------------------------------------------------------------
// cerd2d_margin_pkg.sv  Model eye, worst aggressors and trained margin
// ----------------------------------------------------------------------------

package cerd2d_margin_pkg;

  import cerd2d_model_pkg::*;
  import cerd2d_eye_pkg::*;

  localparam int IN_USE = 16;

  int lane_code [LANES];
  bit lane_used [LANES];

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
  // Eye run
  // ==========================================================================

  // The eye at the reference for the lane bench's rows and the pair of
  // shifts that closes the 1e-12 bathtub most at each offset sign, which the
  // margin is trained and judged on.
  task automatic eye_run();
    int  width_first;
    int  width_second;
    int  height_first;
    int  height_second;
    int  first;
    int  second;
    real width_ps;
    real left;
    real right;
    real centre;
    real height_v;
    real height_pair_ps;
    real mean_width_pair;
    real open_left;
    real open_right;
    string sign;

    // ---- width-worst pair at the reference
    worst_pair(vref_v, 0.0, width_first, width_second, width_ps);
    find_crossings(width_first, width_second, vref_v, 0.0);
    eye_edges(left, right);
    mean_width_pair = mean_crossing_ps();
    centre = (left + right) / 2.0;
    centre = centre - $floor(centre / ui_ps) * ui_ps;

    // ---- height-worst pair at the eye centre
    worst_height_shifts(centre, height_first, height_second);
    height_v = eye_height(height_first, height_second, centre, vref_v);
    assert (!is_nan(width_ps) && width_ps >= 0.0 && width_ps <= ui_ps)
      else $fatal(1, "eye width %g ps is not a width", width_ps);
    assert (!is_nan(height_v)) else $fatal(1, "eye height is not a number");

    $display("aggressor_shift_a = %0d", width_first);
    $display("aggressor_shift_b = %0d", width_second);
    $display("aggressor_height_shift_a = %0d", height_first);
    $display("aggressor_height_shift_b = %0d", height_second);
    $display("eye_width_ui = %.4f", (right - left) / ui_ps);
    $display("eye_left_ps = %.3f", left);
    $display("eye_right_ps = %.3f", right);
    $display("eye_height_mv = %.2f", height_v * 1.0e3);
    $display("crossing_mean_ps = %.3f", mean_width_pair);

    // ---- the height pair's own eye width and mean crossing
    find_crossings(height_first, height_second, vref_v, 0.0);
    eye_edges(left, right);
    height_pair_ps = right - left;
    $display("eye_width_height_pair_ui = %.4f", height_pair_ps / ui_ps);
    $display("crossing_mean_height_pair_ps = %.3f", mean_crossing_ps());
    $display("tail_multiple = %.4f", tail_multiple(ber));

    // ---- bathtub-worst pair at each offset sign
    for (int side = 0; side < 2; side++) begin
      sign = side == 0 ? "plus" : "minus";
      worst_pair(vref_v + (side == 0 ? -offset_3sigma_v : offset_3sigma_v), aperture_split_ps,
                 first, second, width_ps);
      find_crossings(first, second, vref_v + (side == 0 ? -offset_3sigma_v : offset_3sigma_v),
                     aperture_split_ps);
      eye_edges(left, right);
      bathtub(left, right, rj_rms_ps, ber, aperture_width_ps, open_left, open_right);
      $display("margin_shift_%s_a = %0d", sign, first);
      $display("margin_shift_%s_b = %0d", sign, second);
      $display("bathtub_%s_ui = %.4f", sign, (open_right - open_left) / ui_ps);
    end
  endtask

  // ==========================================================================
  // Aggressors after link up
  // ==========================================================================

  // A lane's aggressors are its bundle neighbours that carry data after
  // link up. An unused spare or a failed lane sends 0 then and couples
  // nothing.
  localparam int AGGRESSORS_BOTH = 0;
  localparam int AGGRESSOR_A     = 1;
  localparam int AGGRESSOR_B     = 2;
  localparam int AGGRESSORS_NONE = 3;
  localparam int AGGRESSOR_SETS  = 4;

  function automatic bit carries_data(int lane);
    return lane != NO_LANE && lane_used[lane];
  endfunction

  function automatic int aggressor_set(int lane);
    bit first;
    bit second;
    first = carries_data(neighbour_a(lane));
    second = carries_data(neighbour_b(lane));
    if (first && second) return AGGRESSORS_BOTH;
    if (first) return AGGRESSOR_A;
    if (second) return AGGRESSOR_B;
    return AGGRESSORS_NONE;
  endfunction

  function automatic string aggressor_names(int set);
    case (set)
      AGGRESSORS_BOTH: return "a b";
      AGGRESSOR_A:     return "a";
      AGGRESSOR_B:     return "b";
      default:         return "none";
    endcase
  endfunction

  function automatic int aggressor_count(int set);
    return set == AGGRESSORS_BOTH ? 2 : set == AGGRESSORS_NONE ? 0 : 1;
  endfunction

  // ==========================================================================
  // Margin run
  // ==========================================================================

  // The trained lanes' margin, each lane with the aggressors that it has
  // after link up, the sampler offset at the signs asked for. Two
  // aggressors take the parameter file's shifts. A lone aggressor takes the
  // shift that closes its bathtub most at each offset level, because the
  // pair's shift was chosen together with the other aggressor.
  task automatic margin_run(string codes_path, string offset_sign, bit every_lane = 1'b0);
    real left;
    real right;
    real bathtub_left;
    real bathtub_right;
    real open_left  [AGGRESSOR_SETS][2];
    real open_right [AGGRESSOR_SETS][2];
    bit  judged     [LANES];
    bit  occurs     [AGGRESSOR_SETS];
    int  first;
    int  second;
    int  set;
    real level;
    real margin;
    real worst;
    real worst_sampler [2];
    real lane_worst;
    int  worst_lane;
    int  worst_side;
    int  first_side;
    int  last_side;
    string sampler_name;
    string sign;

    assert (offset_sign == "plus" || offset_sign == "minus" || offset_sign == "both")
      else $fatal(1, "+offset=%s, expected plus, minus or both", offset_sign);
    first_side = offset_sign == "minus" ? 1 : 0;
    last_side = offset_sign == "plus" ? 0 : 1;
    read_codes(codes_path);

    // ---- lanes judged and their aggressors
    foreach (occurs[k]) occurs[k] = 1'b0;
    for (int lane = 0; lane < LANES; lane++) begin
      $display("# lane %0d neighbours %0d %0d", lane, neighbour_a(lane), neighbour_b(lane));
      judged[lane] = lane_used[lane] || every_lane;
      if (!judged[lane]) continue;
      occurs[aggressor_set(lane)] = 1'b1;
      $display("# lane %0d aggressors %s", lane, aggressor_names(aggressor_set(lane)));
    end

    // ---- bathtub edges of each aggressor set at each offset level judged
    for (int side = first_side; side <= last_side; side++) begin
      level = vref_v + (side == 0 ? -offset_3sigma_v : offset_3sigma_v);
      sign = side == 0 ? "+" : "-";
      for (set = 0; set < AGGRESSOR_SETS; set++) begin
        if (!occurs[set]) continue;
        case (set)
          AGGRESSORS_BOTH: begin
            first = shift_a;
            second = shift_b;
          end
          AGGRESSOR_A: begin
            worst_single(1'b0, level, aperture_split_ps, first);
            second = QUIET;
          end
          AGGRESSOR_B: begin
            first = QUIET;
            worst_single(1'b1, level, aperture_split_ps, second);
          end
          default: begin
            first = QUIET;
            second = QUIET;
          end
        endcase
        find_crossings(first, second, level, aperture_split_ps);
        eye_edges(left, right);

        // Icarus 13 crashes when a task's output is an element of an
        // automatic array, so the edges pass through scalars.
        bathtub(left, right, rj_rms_ps, ber, aperture_width_ps, bathtub_left, bathtub_right);
        open_left[set][side] = bathtub_left;
        open_right[set][side] = bathtub_right;
        if (set == AGGRESSORS_BOTH)
          $display("# offset %s3 sigma, shifts %0d %0d: crossings %.3f to %.3f ps, bathtub %.3f to %.3f ps",
                   sign, first, second, left, right, open_left[set][side], open_right[set][side]);
        else if (set == AGGRESSORS_NONE)
          $display("# offset %s3 sigma, no aggressor: crossings %.3f to %.3f ps, bathtub %.3f to %.3f ps",
                   sign, left, right, open_left[set][side], open_right[set][side]);
        else
          $display("# offset %s3 sigma, aggressor %s alone at shift %0d: crossings %.3f to %.3f ps, bathtub %.3f to %.3f ps",
                   sign, aggressor_names(set), set == AGGRESSOR_A ? first : second, left, right,
                   open_left[set][side], open_right[set][side]);
      end
    end

    // ---- every lane judged, both samplers
    worst = 1.0e9;
    worst_lane = -1;
    worst_side = -1;
    worst_sampler[0] = 1.0e9;
    worst_sampler[1] = 1.0e9;
    for (int lane = 0; lane < LANES; lane++) begin
      if (!judged[lane]) continue;
      set = aggressor_set(lane);
      for (int odd = 0; odd < 2; odd++) begin
        lane_worst = 1.0e9;
        for (int side = first_side; side <= last_side; side++) begin
          margin = margin_ui(sampling_phase_ps(lane_skew_ps[lane], lane_code[lane][5:0], odd[0]),
                             open_left[set][side], open_right[set][side]);
          assert (!is_nan(margin)) else $fatal(1, "margin of lane %0d is not a number", lane);
          if (margin < lane_worst) lane_worst = margin;
        end
        $display("# lane %0d %s code %0d skew %.2f ps phase %.2f ps margin %.4f UI", lane,
                 odd == 1 ? "odd " : "even", lane_code[lane], lane_skew_ps[lane],
                 sampling_phase_ps(lane_skew_ps[lane], lane_code[lane][5:0], odd[0]), lane_worst);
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
    $display("worst_lane_aggressors = %0d", aggressor_count(aggressor_set(worst_lane)));
    sampler_name = worst_side == 1 ? "odd" : "even";
    $display("worst_sampler = %s", sampler_name);
    $display("code_lane0 = %0d", lane_code[0]);
  endtask

  // ==========================================================================
  // Run from the command line
  // ==========================================================================

  // +params=FILE gives the eye run; +codes=FILE adds the margin run, with
  // +offset=plus, minus or both (both when absent), over the lanes in use or,
  // with +every_lane, over all of them.
  task automatic run_from_plusargs();
    string params_path;
    string codes_path;
    string offset_sign;
    assert ($value$plusargs("params=%s", params_path)) else $fatal(1, "+params=FILE is missing");
    clear_knobs();
    load(params_path);
    build_waves();
    if ($value$plusargs("codes=%s", codes_path)) begin
      if (!$value$plusargs("offset=%s", offset_sign)) offset_sign = "both";
      margin_run(codes_path, offset_sign, $test$plusargs("every_lane"));
    end else
      eye_run();
    $display("model run done");
  endtask

endpackage
