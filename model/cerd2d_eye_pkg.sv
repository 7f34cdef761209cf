// ----------------------------------------------------------------------------
// cerd2d_eye_pkg.sv  Periodic PRBS7 eye, bathtub and timing margin
// ----------------------------------------------------------------------------

package cerd2d_eye_pkg;

  import cerd2d_model_pkg::*;

  // ==========================================================================
  // Sizes
  // ==========================================================================

  localparam int POINTS_PER_UI = 40;
  localparam int POINTS        = PRBS_PERIOD * POINTS_PER_UI;
  localparam int MAX_CROSSINGS = 4 * PRBS_PERIOD;
  localparam int LEAD_BITS     = WINDOW - 16;   // bits of a window before its sample

  // ==========================================================================
  // Waveforms over one PRBS7 period at shift 0
  // ==========================================================================

  real dt_ps;
  real victim_wave [POINTS];
  real fext_a_wave [POINTS];
  real fext_b_wave [POINTS];

  // The victim carries PRBS7 from bit 0 at 0 ps; an aggressor at shift s
  // carries bit n + s in the victim's bit n, so its crosstalk is the shift-0
  // wave read s UI later.
  function automatic void build_waves();
    int                first_bit;
    int                k;
    real               t_ps;
    logic [WINDOW-1:0] bits;
    assert (loaded) else $fatal(1, "build_waves before the model was loaded");
    dt_ps = ui_ps / POINTS_PER_UI;
    for (int n = 0; n < PRBS_PERIOD; n++) begin
      first_bit = n - LEAD_BITS;
      bits = PRBS7_TWICE[(first_bit + PRBS_PERIOD) % PRBS_PERIOD +: WINDOW];
      for (int point = 0; point < POINTS_PER_UI; point++) begin
        k = n * POINTS_PER_UI + point;
        t_ps = LEAD_BITS * ui_ps + point * dt_ps;
        victim_wave[k] = victim_voltage(bits, t_ps);
        fext_a_wave[k] = crosstalk(CURVE_FEXT_A, bits, t_ps);
        fext_b_wave[k] = crosstalk(CURVE_FEXT_B, bits, t_ps);
        assert (!is_nan(victim_wave[k]) && !is_nan(fext_a_wave[k]) && !is_nan(fext_b_wave[k]))
          else $fatal(1, "line voltage at %g ps is not a number", k * dt_ps);
      end
    end
  endfunction

  // With no crosstalk every pair of shifts gives the same eye.
  function automatic bit quiet_aggressors();
    for (int k = 0; k < POINTS; k++)
      if (fext_a_wave[k] != 0.0 || fext_b_wave[k] != 0.0) return 1'b0;
    return 1'b1;
  endfunction

  function automatic int wrap(int index);
    int result;
    result = index % POINTS;
    return result < 0 ? result + POINTS : result;
  endfunction

  // Line voltage with the aggressors at shifts a and b, at a point or
  // between points.
  function automatic real line_at(int k, int shift_first, int shift_second);
    return victim_wave[wrap(k)] + fext_a_wave[wrap(k + shift_first * POINTS_PER_UI)]
         + fext_b_wave[wrap(k + shift_second * POINTS_PER_UI)];
  endfunction

  function automatic real wave_at(int which, real t_ps);
    real position;
    int  index;
    real fraction;
    real earlier;
    real later;
    position = t_ps / dt_ps;
    index = $rtoi($floor(position));
    fraction = position - real'(index);
    case (which)
      CURVE_FEXT_A: begin earlier = fext_a_wave[wrap(index)]; later = fext_a_wave[wrap(index + 1)]; end
      CURVE_FEXT_B: begin earlier = fext_b_wave[wrap(index)]; later = fext_b_wave[wrap(index + 1)]; end
      default: begin earlier = victim_wave[wrap(index)]; later = victim_wave[wrap(index + 1)]; end
    endcase
    return earlier + fraction * (later - earlier);
  endfunction

  // ==========================================================================
  // Crossings and eye
  // ==========================================================================

  real crossing_phase [MAX_CROSSINGS];   // ps after a bit start, in [0, UI)
  int  crossing_count;

  // Every crossing of level over the period, as lanemeas.crossings counts
  // them (a point exactly at the level counts as low). Rising crossings are
  // moved split_ps earlier and falling ones later, which turns the crossings
  // of the line into those that the sampler's two decision instants see.
  function automatic void find_crossings(int shift_first, int shift_second, real level,
                                         real split_ps = 0.0);
    real here;
    real next;
    real t_ps;
    crossing_count = 0;
    for (int k = 0; k < POINTS; k++) begin
      here = line_at(k, shift_first, shift_second) - level;
      next = line_at(k + 1, shift_first, shift_second) - level;
      if ((here > 0.0) != (next > 0.0)) begin
        assert (crossing_count < MAX_CROSSINGS)
          else $fatal(1, "more than %0d crossings of %g V in one period", MAX_CROSSINGS, level);
        t_ps = (k + here / (here - next)) * dt_ps + (next > 0.0 ? -split_ps : split_ps);
        crossing_phase[crossing_count] = t_ps - $floor(t_ps / ui_ps) * ui_ps;
        crossing_count++;
      end
    end
    assert (crossing_count >= 16)
      else $fatal(1, "%0d crossings of %g V in one period, the eye is not open", crossing_count,
                  level);
  endfunction

  // The widest gap between crossing phases on the circle of one UI: its
  // start is the eye's left edge, its end the right edge (may pass UI).
  task automatic eye_edges(output real left_ps, output real right_ps);
    real sorted [MAX_CROSSINGS];
    real swap;
    real gap;
    real widest;
    for (int k = 0; k < crossing_count; k++) sorted[k] = crossing_phase[k];
    for (int k = 1; k < crossing_count; k++)
      for (int j = k; j > 0 && sorted[j - 1] > sorted[j]; j--) begin
        swap = sorted[j];
        sorted[j] = sorted[j - 1];
        sorted[j - 1] = swap;
      end
    widest = -1.0;
    left_ps = 0.0;
    for (int k = 0; k < crossing_count; k++) begin
      gap = (k + 1 < crossing_count ? sorted[k + 1] : sorted[0] + ui_ps) - sorted[k];
      if (gap > widest) begin
        widest = gap;
        left_ps = sorted[k];
      end
    end
    right_ps = left_ps + widest;
  endtask

  // Opening at the eye centre: the lowest high less the highest low.
  function automatic real eye_height(int shift_first, int shift_second, real centre_ps,
                                     real level);
    real lowest_high;
    real highest_low;
    real value;
    lowest_high = 1.0e9;
    highest_low = -1.0e9;
    for (int n = 0; n < PRBS_PERIOD; n++) begin
      value = wave_at(0, n * ui_ps + centre_ps)
            + wave_at(CURVE_FEXT_A, (n + shift_first) * ui_ps + centre_ps)
            + wave_at(CURVE_FEXT_B, (n + shift_second) * ui_ps + centre_ps) - level;
      if (value > 0.0) begin
        if (value < lowest_high) lowest_high = value;
      end else if (value > highest_low) highest_low = value;
    end
    assert (lowest_high < 1.0e9 && highest_low > -1.0e9)
      else $fatal(1, "every bit centre lies on one side of %g V", level);
    return lowest_high - highest_low;
  endfunction

  // ==========================================================================
  // Worst aggressor shifts
  // ==========================================================================

  // Each victim transition's crossing moves by the crosstalk there over the
  // victim's slope; the pair of shifts that spreads the crossings most is the
  // worst for the eye width.
  real pull_a [PRBS_PERIOD][PRBS_PERIOD];
  real pull_b [PRBS_PERIOD][PRBS_PERIOD];

  task automatic worst_width_shifts(output int shift_first, output int shift_second);
    real    edge_phase [PRBS_PERIOD];
    real    slope      [PRBS_PERIOD];
    real    t_edge     [PRBS_PERIOD];
    int     edges;
    real    here;
    real    next;
    real    phase;
    real    earliest;
    real    latest;
    real    widest;
    int     k;

    edges = 0;
    for (int n = 0; n < PRBS_PERIOD; n++) begin
      if (prbs7_bit(longint'(n)) == prbs7_bit(longint'(n) - 1)) continue;
      for (k = n * POINTS_PER_UI - POINTS_PER_UI / 2; k < n * POINTS_PER_UI + POINTS_PER_UI / 2; k++) begin
        here = victim_wave[wrap(k)] - vref_v;
        next = victim_wave[wrap(k + 1)] - vref_v;
        if ((here > 0.0) != (next > 0.0)) break;
      end
      assert (k < n * POINTS_PER_UI + POINTS_PER_UI / 2)
        else $fatal(1, "victim transition %0d does not cross the reference within half a UI", n);
      t_edge[edges] = (k + here / (here - next)) * dt_ps;
      edge_phase[edges] = t_edge[edges] - n * ui_ps;
      slope[edges] = (next - here) / dt_ps;
      edges++;
    end
    for (int e = 0; e < edges; e++)
      for (int s = 0; s < PRBS_PERIOD; s++) begin
        pull_a[e][s] = wave_at(CURVE_FEXT_A, t_edge[e] + s * ui_ps) / slope[e];
        pull_b[e][s] = wave_at(CURVE_FEXT_B, t_edge[e] + s * ui_ps) / slope[e];
      end

    widest = -1.0;
    shift_first = 0;
    shift_second = 0;
    if (quiet_aggressors()) return;
    for (int a = 0; a < PRBS_PERIOD; a++)
      for (int b = 0; b < PRBS_PERIOD; b++) begin
        earliest = 1.0e9;
        latest = -1.0e9;
        for (int e = 0; e < edges; e++) begin
          phase = edge_phase[e] - pull_a[e][a] - pull_b[e][b];
          if (phase < earliest) earliest = phase;
          if (phase > latest) latest = phase;
        end
        if (latest - earliest > widest) begin
          widest = latest - earliest;
          shift_first = a;
          shift_second = b;
        end
      end
  endtask

  task automatic worst_height_shifts(real centre_ps, output int shift_first,
                                              output int shift_second);
    real victim_centre [PRBS_PERIOD];
    real fext_a_centre [PRBS_PERIOD];
    real fext_b_centre [PRBS_PERIOD];
    real value;
    real lowest_high;
    real highest_low;
    real smallest;
    for (int n = 0; n < PRBS_PERIOD; n++) begin
      victim_centre[n] = wave_at(0, n * ui_ps + centre_ps) - vref_v;
      fext_a_centre[n] = wave_at(CURVE_FEXT_A, n * ui_ps + centre_ps);
      fext_b_centre[n] = wave_at(CURVE_FEXT_B, n * ui_ps + centre_ps);
    end
    smallest = 1.0e9;
    shift_first = 0;
    shift_second = 0;
    if (quiet_aggressors()) return;
    for (int a = 0; a < PRBS_PERIOD; a++)
      for (int b = 0; b < PRBS_PERIOD; b++) begin
        lowest_high = 1.0e9;
        highest_low = -1.0e9;
        for (int n = 0; n < PRBS_PERIOD; n++) begin
          value = victim_centre[n] + fext_a_centre[(n + a) % PRBS_PERIOD]
                + fext_b_centre[(n + b) % PRBS_PERIOD];
          if (value > 0.0) begin
            if (value < lowest_high) lowest_high = value;
          end else if (value > highest_low) highest_low = value;
        end
        if (lowest_high - highest_low < smallest) begin
          smallest = lowest_high - highest_low;
          shift_first = a;
          shift_second = b;
        end
      end
  endtask

  // ==========================================================================
  // Bathtub
  // ==========================================================================

  // Gaussian tail probability Q(x), by Simpson's rule over [x, x + 12].
  function automatic real gaussian_tail(real x);
    localparam int INTERVALS = 2400;
    real h;
    real sum;
    real u;
    h = 12.0 / INTERVALS;
    sum = 0.0;
    for (int k = 0; k <= INTERVALS; k++) begin
      u = x + k * h;
      sum += ((k == 0 || k == INTERVALS) ? 1.0 : (k % 2 == 1 ? 4.0 : 2.0)) * $exp(-u * u / 2.0);
    end
    return sum * h / 3.0 / $sqrt(2.0 * 3.14159265358979323846);
  endfunction

  // x at which Q(x) falls to the error rate: 7.034 at 1e-12.
  function automatic real tail_multiple(real rate);
    real low;
    real high;
    real middle;
    assert (rate > 0.0 && rate < 0.5) else $fatal(1, "error rate %g outside (0, 0.5)", rate);
    low = 0.0;
    high = 40.0;
    for (int k = 0; k < 60; k++) begin
      middle = (low + high) / 2.0;
      if (gaussian_tail(middle) > rate) low = middle;
      else high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // Dual-Dirac edges: each extreme crossing carries a Gaussian of sigma_ps,
  // and the edge lies where its tail falls to the error rate. Transition
  // density and Dirac weight are taken as one, which is conservative.
  task automatic bathtub(real left_ps, real right_ps, real sigma_ps, real rate,
                                  real width_ps, output real open_left, output real open_right);
    real reach;
    reach = tail_multiple(rate) * sigma_ps + width_ps / 2.0;
    open_left = left_ps + reach;
    open_right = right_ps - reach;
  endtask

  // Twice the smaller distance from the phase to the two bathtub edges, in
  // UI. The phase is first moved by whole UIs to lie nearest the eye centre.
  function automatic real margin_ui(real phase_ps, real open_left, real open_right);
    real centre;
    real placed;
    real to_left;
    real to_right;
    centre = (open_left + open_right) / 2.0;
    placed = phase_ps - $floor((phase_ps - centre) / ui_ps + 0.5) * ui_ps;
    to_left = placed - open_left;
    to_right = open_right - placed;
    return 2.0 * (to_left < to_right ? to_left : to_right) / ui_ps;
  endfunction

endpackage
