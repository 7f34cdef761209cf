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

  // Line voltage at a point with the aggressors at shifts a and b; an
  // aggressor at QUIET carries no data.
  function automatic real line_at(int k, int shift_first, int shift_second);
    real voltage;
    voltage = victim_wave[wrap(k)];
    if (shift_first != QUIET) voltage += fext_a_wave[wrap(k + shift_first * POINTS_PER_UI)];
    if (shift_second != QUIET) voltage += fext_b_wave[wrap(k + shift_second * POINTS_PER_UI)];
    return voltage;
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

  // Each victim transition's crossing of a level moves by the crosstalk
  // there over the victim's slope. That linear estimate ranks every pair of
  // shifts by the spread of the crossings, and the few widest are then
  // measured on the full waveform, because the estimate misses the change
  // of slope near the eye's corners.
  localparam int CANDIDATES = 12;

  real edge_phase [PRBS_PERIOD];
  real pull_a     [PRBS_PERIOD][PRBS_PERIOD];
  real pull_b     [PRBS_PERIOD][PRBS_PERIOD];
  int  edge_count;

  function automatic void edge_pulls(real level, real split_ps);
    real here;
    real next;
    real slope;
    real t_edge;
    int  k;
    edge_count = 0;
    for (int n = 0; n < PRBS_PERIOD; n++) begin
      if (prbs7_bit(longint'(n)) == prbs7_bit(longint'(n) - 1)) continue;
      for (k = n * POINTS_PER_UI - POINTS_PER_UI / 2; k < n * POINTS_PER_UI + POINTS_PER_UI / 2; k++) begin
        here = victim_wave[wrap(k)] - level;
        next = victim_wave[wrap(k + 1)] - level;
        if ((here > 0.0) != (next > 0.0)) break;
      end
      assert (k < n * POINTS_PER_UI + POINTS_PER_UI / 2)
        else $fatal(1, "victim transition %0d does not cross %g V within half a UI", n, level);
      t_edge = (k + here / (here - next)) * dt_ps;
      slope = (next - here) / dt_ps;
      edge_phase[edge_count] = t_edge - n * ui_ps + (next > 0.0 ? -split_ps : split_ps);
      for (int s = 0; s < PRBS_PERIOD; s++) begin
        pull_a[edge_count][s] = wave_at(CURVE_FEXT_A, t_edge + s * ui_ps) / slope;
        pull_b[edge_count][s] = wave_at(CURVE_FEXT_B, t_edge + s * ui_ps) / slope;
      end
      edge_count++;
    end
  endfunction

  // The pair of shifts whose eye at level, seen through the sampler's split
  // instants, is narrowest. Ties keep the pair found first.
  task automatic worst_pair(real level, real split_ps, output int shift_first,
                            output int shift_second, output real width_ps);
    int  pick_a [CANDIDATES];
    int  pick_b [CANDIDATES];
    real pick_spread [CANDIDATES];
    int  slot;
    real spread;
    real phase;
    real earliest;
    real latest;
    real left;
    real right;

    shift_first = 0;
    shift_second = 0;
    if (quiet_aggressors()) begin
      find_crossings(0, 0, level, split_ps);
      eye_edges(left, right);
      width_ps = right - left;
      return;
    end

    // ---- the widest linear spreads
    for (int c = 0; c < CANDIDATES; c++) begin
      pick_a[c] = 0;
      pick_b[c] = 0;
      pick_spread[c] = -1.0;
    end
    edge_pulls(level, split_ps);
    for (int a = 0; a < PRBS_PERIOD; a++)
      for (int b = 0; b < PRBS_PERIOD; b++) begin
        earliest = 1.0e9;
        latest = -1.0e9;
        for (int e = 0; e < edge_count; e++) begin
          phase = edge_phase[e] - pull_a[e][a] - pull_b[e][b];
          if (phase < earliest) earliest = phase;
          if (phase > latest) latest = phase;
        end
        spread = latest - earliest;
        if (spread <= pick_spread[CANDIDATES - 1]) continue;
        slot = CANDIDATES - 1;
        while (slot > 0 && spread > pick_spread[slot - 1]) begin
          pick_a[slot] = pick_a[slot - 1];
          pick_b[slot] = pick_b[slot - 1];
          pick_spread[slot] = pick_spread[slot - 1];
          slot--;
        end
        pick_a[slot] = a;
        pick_b[slot] = b;
        pick_spread[slot] = spread;
      end

    // ---- measured on the waveform
    width_ps = 1.0e9;
    for (int c = 0; c < CANDIDATES; c++) begin
      if (pick_spread[c] < 0.0) continue;
      find_crossings(pick_a[c], pick_b[c], level, split_ps);
      eye_edges(left, right);
      if (right - left < width_ps) begin
        width_ps = right - left;
        shift_first = pick_a[c];
        shift_second = pick_b[c];
      end
    end
  endtask

  // The shift of a lone aggressor (b when second is set, else a) whose eye
  // at level, seen through the sampler's split instants, is narrowest.
  // Every shift is measured on the waveform. Ties keep the lower shift.
  task automatic worst_single(bit second, real level, real split_ps, output int shift);
    real left;
    real right;
    real width_ps;
    bit  quiet;
    quiet = 1'b1;
    for (int k = 0; k < POINTS; k++)
      if ((second ? fext_b_wave[k] : fext_a_wave[k]) != 0.0) quiet = 1'b0;
    shift = 0;
    width_ps = 1.0e9;
    for (int candidate = 0; candidate < (quiet ? 1 : PRBS_PERIOD); candidate++) begin
      find_crossings(second ? QUIET : candidate, second ? candidate : QUIET, level, split_ps);
      eye_edges(left, right);
      if (right - left < width_ps) begin
        width_ps = right - left;
        shift = candidate;
      end
    end
  endtask

  // Circular mean of the crossing phases that find_crossings left, in
  // [0, UI): the data's mean crossing for the sampling-phase comparison.
  function automatic real mean_crossing_ps();
    real sine;
    real cosine;
    real angle;
    sine = 0.0;
    cosine = 0.0;
    for (int k = 0; k < crossing_count; k++) begin
      angle = 2.0 * 3.14159265358979323846 * crossing_phase[k] / ui_ps;
      sine += $sin(angle);
      cosine += $cos(angle);
    end
    angle = $atan2(sine, cosine) * ui_ps / (2.0 * 3.14159265358979323846);
    return angle < 0.0 ? angle + ui_ps : angle;
  endfunction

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
