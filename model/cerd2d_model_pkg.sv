// ----------------------------------------------------------------------------
// cerd2d_model_pkg.sv  Real-number lane model: parameters and equations
// ----------------------------------------------------------------------------

package cerd2d_model_pkg;

  // ==========================================================================
  // Sizes and codes
  // ==========================================================================

  localparam int LANES        = 18;
  localparam int CODES        = 64;
  localparam int MAX_SAMPLES  = 4096;
  localparam int PRBS_PERIOD  = 127;
  localparam int WINDOW       = 64;     // bits that one voltage sum looks at

  localparam int FAULT_NONE   = 0;
  localparam int FAULT_OPEN   = 1;
  localparam int FAULT_STUCK0 = 2;
  localparam int FAULT_STUCK1 = 3;

  localparam int CURVE_RISE   = 0;
  localparam int CURVE_FALL   = 1;
  localparam int CURVE_FEXT_A = 2;
  localparam int CURVE_FEXT_B = 3;

  // ==========================================================================
  // Bundle order across the die edge
  // ==========================================================================

  // Physical lane at each position along the die edge, first position
  // first. Lane 0, the transistor slice, sits between lanes 8 and 9, so it
  // has two data neighbours as the transistor lane bench's aggressors
  // assume. A lane's neighbour at the lower position couples through
  // fext_a and the one at the higher position through fext_b. The forwarded
  // clock lane is shielded and couples to no lane.
  localparam logic [LANES*5-1:0] BUNDLE = {
    5'd1,  5'd2,  5'd3,  5'd4,  5'd5,  5'd6,  5'd7,  5'd8,  5'd0,
    5'd9,  5'd10, 5'd11, 5'd12, 5'd13, 5'd14, 5'd15, 5'd16, 5'd17
  };

  localparam int NO_LANE = -1;
  localparam int QUIET   = -1;   // shift of an aggressor that carries no data

  function automatic int bundle_lane(int position);
    return int'(BUNDLE[(LANES - 1 - position) * 5 +: 5]);
  endfunction

  function automatic int bundle_position(int lane);
    for (int position = 0; position < LANES; position++)
      if (bundle_lane(position) == lane) return position;
    return NO_LANE;
  endfunction

  // neighbour coupling through fext_a, or NO_LANE at the bundle's edge
  function automatic int neighbour_a(int lane);
    int position;
    position = bundle_position(lane);
    return position > 0 ? bundle_lane(position - 1) : NO_LANE;
  endfunction

  // neighbour coupling through fext_b, or NO_LANE at the bundle's edge
  function automatic int neighbour_b(int lane);
    int position;
    position = bundle_position(lane);
    return position >= 0 && position < LANES - 1 ? bundle_lane(position + 1) : NO_LANE;
  endfunction

  // ==========================================================================
  // Parameters read from the file
  // ==========================================================================

  string corner;
  real   ui_ps;
  real   vdd_v;
  real   vref_v;
  real   low_v;               // settled level of a long zero at the receive pad
  real   swing_v;             // settled high less settled low
  real   edge_ps;             // driver 20-80 % edge at the transmit pad
  real   aggressor_ui;
  real   clock_skew_ps;       // clock pad crossing less the data crossing, beyond UI/2
  real   aperture_ps;         // decision instant after the clock pin crossing
  real   aperture_split_ps;   // rising data decided this much later, falling earlier
  real   aperture_width_ps;
  real   offset_3sigma_v;
  real   dcd_3sigma_ps;
  real   rj_rms_ps;
  real   ber;
  real   step_ps;
  real   start_ps;
  int    samples;
  int    shift_a;             // aggressor PRBS7 shifts against the victim
  int    shift_b;

  real   victim_rise [MAX_SAMPLES];
  real   victim_fall [MAX_SAMPLES];
  real   fext_a      [MAX_SAMPLES];
  real   fext_b      [MAX_SAMPLES];
  real   delay_ps    [CODES];

  bit    loaded     = 1'b0;
  int    load_count = 0;         // parameter files read so far

  // ==========================================================================
  // Bench knobs
  // ==========================================================================

  real   lane_skew_ps  [LANES];
  int    lane_fault    [LANES];
  real   lane_offset_v [LANES];

  // ==========================================================================
  // PRBS7, the lane bench's sequence (x^7 + x^6 + 1, seed 7F)
  // ==========================================================================

  function automatic logic [PRBS_PERIOD-1:0] prbs7_sequence();
    logic [PRBS_PERIOD-1:0] sequence_bits;
    logic [6:0]             state;
    state = 7'h7f;
    for (int k = 0; k < PRBS_PERIOD; k++) begin
      sequence_bits[k] = state[6] ^ state[5];
      state = {state[5:0], sequence_bits[k]};
    end
    return sequence_bits;
  endfunction

  localparam logic [PRBS_PERIOD-1:0]   PRBS7       = prbs7_sequence();
  localparam logic [2*PRBS_PERIOD-1:0] PRBS7_TWICE = {PRBS7, PRBS7};

  function automatic logic prbs7_bit(longint index);
    longint position;
    position = index % longint'(PRBS_PERIOD);
    if (position < 0) position += longint'(PRBS_PERIOD);
    return PRBS7[int'(position)];
  endfunction

  // ==========================================================================
  // File reading
  // ==========================================================================

  localparam int SCALARS = 21;
  function automatic string scalar_key(int index);
    case (index)
      0:  return "ui_ps";
      1:  return "vdd_v";
      2:  return "vref_v";
      3:  return "low_v";
      4:  return "swing_v";
      5:  return "edge_ps";
      6:  return "aggressor_ui";
      7:  return "clock_skew_ps";
      8:  return "aperture_ps";
      9:  return "aperture_width_ps";
      10: return "offset_3sigma_v";
      11: return "dcd_3sigma_ps";
      12: return "rj_rms_ps";
      13: return "ber";
      14: return "step_ps";
      15: return "start_ps";
      16: return "samples";
      17: return "shift_a";
      18: return "shift_b";
      19: return "aperture_split_ps";
      default: return "format";
    endcase
  endfunction

  function automatic bit is_nan(real value);
    return value != value;
  endfunction

  function automatic bit finite(real value);
    return !is_nan(value) && value < 1.0e300 && value > -1.0e300;
  endfunction

  function automatic int scalar_index(string key);
    for (int k = 0; k < SCALARS; k++)
      if (scalar_key(k) == key) return k;
    return -1;
  endfunction

  function automatic void set_scalar(int index, real value);
    case (index)
      0:  ui_ps             = value;
      1:  vdd_v             = value;
      2:  vref_v            = value;
      3:  low_v             = value;
      4:  swing_v           = value;
      5:  edge_ps           = value;
      6:  aggressor_ui      = value;
      7:  clock_skew_ps     = value;
      8:  aperture_ps       = value;
      9:  aperture_width_ps = value;
      10: offset_3sigma_v   = value;
      11: dcd_3sigma_ps     = value;
      12: rj_rms_ps         = value;
      13: ber               = value;
      14: step_ps           = value;
      15: start_ps          = value;
      16: samples           = $rtoi(value);
      17: shift_a           = $rtoi(value);
      18: shift_b           = $rtoi(value);
      19: aperture_split_ps = value;
      default: ;
    endcase
  endfunction

  function automatic void set_entry(string key, int index, real value, string path, int line);
    if (key == "delay_ps") begin
      assert (index >= 0 && index < CODES)
        else $fatal(1, "%s:%0d: delay_ps index %0d out of range", path, line, index);
      delay_ps[index] = value;
    end else begin
      assert (index >= 0 && index < MAX_SAMPLES)
        else $fatal(1, "%s:%0d: %s index %0d out of range", path, line, key, index);
      if (key == "victim_rise") victim_rise[index] = value;
      else if (key == "victim_fall") victim_fall[index] = value;
      else if (key == "fext_a") fext_a[index] = value;
      else if (key == "fext_b") fext_b[index] = value;
      else $fatal(1, "%s:%0d: unknown key '%s'", path, line, key);
    end
  endfunction

  function automatic int array_id(string key);
    if (key == "victim_rise") return 0;
    if (key == "victim_fall") return 1;
    if (key == "fext_a") return 2;
    if (key == "fext_b") return 3;
    if (key == "delay_ps") return 4;
    return -1;
  endfunction

  // ---- tokens of one line
  string tokens [6];

  function automatic bit blank(byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  // Splits text at white space into tokens[]; returns the token count, which
  // may exceed the six kept.
  function automatic int split(string text);
    int  count;
    int  first;
    int  length;
    length = text.len();
    count = 0;
    first = -1;
    for (int k = 0; k <= length; k++) begin
      if (k == length || blank(text[k])) begin
        if (first >= 0) begin
          if (count < 6) tokens[count] = text.substr(first, k - 1);
          count++;
          first = -1;
        end
      end else if (first < 0) first = k;
    end
    return count;
  endfunction

  function automatic bit numeric(string token, bit integer_only);
    byte character;
    if (token.len() == 0) return 1'b0;
    for (int k = 0; k < token.len(); k++) begin
      character = token[k];
      if (!((character >= "0" && character <= "9") || character == "-" || character == "+"
            || (!integer_only && (character == "." || character == "e" || character == "E"))))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  function automatic real real_token(string token, string path, int line);
    real value;
    int  count;
    value = 0.0;
    assert (numeric(token, 1'b0)) else $fatal(1, "%s:%0d: '%s' is not a number", path, line, token);
    count = $sscanf(token, "%f", value);
    assert (count == 1 && finite(value))
      else $fatal(1, "%s:%0d: '%s' is not a finite number", path, line, token);
    return value;
  endfunction

  function automatic int int_token(string token, string path, int line);
    int value;
    int count;
    value = 0;
    assert (numeric(token, 1'b1)) else $fatal(1, "%s:%0d: '%s' is not an integer", path, line, token);
    count = $sscanf(token, "%d", value);
    assert (count == 1) else $fatal(1, "%s:%0d: '%s' is not an integer", path, line, token);
    return value;
  endfunction

  // Reads a parameter file and stops the run on any missing, repeated,
  // garbled or implausible entry.
  function automatic void load(string path);
    int    fd;
    int    line_number;
    int    count;
    int    index;
    int    id;
    real   value;
    string text;
    string key;
    bit    scalar_seen [SCALARS];
    int    array_count [5];
    bit    entry_seen  [5][MAX_SAMPLES];

    fd = $fopen(path, "r");
    assert (fd != 0) else $fatal(1, "cannot open model parameter file '%s'", path);
    foreach (scalar_seen[k]) scalar_seen[k] = 1'b0;
    foreach (array_count[k]) array_count[k] = 0;
    for (int a = 0; a < 5; a++)
      for (int k = 0; k < MAX_SAMPLES; k++) entry_seen[a][k] = 1'b0;
    corner = "";
    line_number = 0;

    while ($fgets(text, fd) > 0) begin
      line_number++;
      count = split(text);
      if (count == 0 || tokens[0][0] == "#") continue;
      key = tokens[0];

      // corner name
      if (key == "corner") begin
        assert (count == 2) else $fatal(1, "%s:%0d: expected 'corner name'", path, line_number);
        corner = tokens[1];
        continue;
      end

      // arrays
      id = array_id(key);
      if (id >= 0) begin
        assert (count == 3)
          else $fatal(1, "%s:%0d: expected '%s index value'", path, line_number, key);
        index = int_token(tokens[1], path, line_number);
        value = real_token(tokens[2], path, line_number);
        set_entry(key, index, value, path, line_number);
        assert (!entry_seen[id][index])
          else $fatal(1, "%s:%0d: %s %0d given twice", path, line_number, key, index);
        entry_seen[id][index] = 1'b1;
        array_count[id]++;
        continue;
      end

      // scalars
      index = scalar_index(key);
      assert (index >= 0) else $fatal(1, "%s:%0d: unknown key '%s'", path, line_number, key);
      assert (count == 2) else $fatal(1, "%s:%0d: expected '%s value'", path, line_number, key);
      value = real_token(tokens[1], path, line_number);
      assert (!scalar_seen[index]) else $fatal(1, "%s:%0d: %s given twice", path, line_number, key);
      scalar_seen[index] = 1'b1;
      set_scalar(index, value);
      if (key == "format")
        assert (value == 1.0) else $fatal(1, "%s: format %g, this model reads format 1", path, value);
    end
    $fclose(fd);

    // completeness
    assert (corner.len() > 0) else $fatal(1, "%s: no corner line", path);
    for (int k = 0; k < SCALARS; k++)
      assert (scalar_seen[k]) else $fatal(1, "%s: no '%s' line", path, scalar_key(k));
    for (int a = 0; a < 4; a++)
      for (int k = 0; k < samples; k++)
        assert (entry_seen[a][k])
          else $fatal(1, "%s: response %0d lacks sample %0d of %0d", path, a, k, samples);
    assert (array_count[0] == samples && array_count[1] == samples
            && array_count[2] == samples && array_count[3] == samples)
      else $fatal(1, "%s: response arrays do not hold exactly %0d samples", path, samples);
    for (int k = 0; k < CODES; k++)
      assert (entry_seen[4][k]) else $fatal(1, "%s: no delay_ps for code %0d", path, k);

    check();
    loaded = 1'b1;
    load_count++;
  endfunction

  // ==========================================================================
  // Sanity of the parameters
  // ==========================================================================

  function automatic void check();
    assert (ui_ps > 10.0 && ui_ps < 1000.0) else $fatal(1, "ui_ps %g is implausible", ui_ps);
    assert (vdd_v > 0.3 && vdd_v < 1.5) else $fatal(1, "vdd_v %g is implausible", vdd_v);
    assert (swing_v > 0.0) else $fatal(1, "swing_v %g is not positive", swing_v);
    assert (low_v > 0.0 && low_v + swing_v <= 1.05 * vdd_v)
      else $fatal(1, "levels %g to %g V lie outside the supply", low_v, low_v + swing_v);
    assert (vref_v > low_v && vref_v < low_v + swing_v)
      else $fatal(1, "reference %g V lies outside the swing %g to %g V", vref_v, low_v,
                  low_v + swing_v);
    assert (edge_ps > 0.0) else $fatal(1, "edge_ps %g is not positive", edge_ps);
    assert (aggressor_ui >= 0.0 && aggressor_ui < 1.0)
      else $fatal(1, "aggressor_ui %g outside [0, 1)", aggressor_ui);
    assert (aperture_width_ps >= 0.0) else $fatal(1, "aperture_width_ps %g is negative", aperture_width_ps);
    assert (offset_3sigma_v >= 0.0) else $fatal(1, "offset_3sigma_v %g is negative", offset_3sigma_v);
    assert (dcd_3sigma_ps >= 0.0) else $fatal(1, "dcd_3sigma_ps %g is negative", dcd_3sigma_ps);
    assert (rj_rms_ps >= 0.0) else $fatal(1, "rj_rms_ps %g is negative", rj_rms_ps);
    assert (ber > 0.0 && ber < 0.5) else $fatal(1, "ber %g outside (0, 0.5)", ber);
    assert (step_ps > 0.0) else $fatal(1, "step_ps %g is not positive", step_ps);
    assert (samples >= 8 && samples <= MAX_SAMPLES)
      else $fatal(1, "samples %0d outside [8, %0d]", samples, MAX_SAMPLES);
    assert (start_ps < 0.0 && start_ps >= -4.0 * ui_ps)
      else $fatal(1, "start_ps %g must lie less than 4 UI before the crossing", start_ps);
    assert (end_ps() <= (WINDOW - 16) * ui_ps)
      else $fatal(1, "responses of %g ps are longer than %0d UI", end_ps(), WINDOW - 16);
    assert (shift_a >= 0 && shift_a < PRBS_PERIOD && shift_b >= 0 && shift_b < PRBS_PERIOD)
      else $fatal(1, "aggressor shifts %0d, %0d outside one PRBS7 period", shift_a, shift_b);

    // settled responses
    assert (victim_rise[0] < 0.05 * swing_v && victim_rise[0] > -0.05 * swing_v)
      else $fatal(1, "rising response starts at %g V, not at rest", victim_rise[0]);
    assert (victim_fall[0] < 0.05 * swing_v && victim_fall[0] > -0.05 * swing_v)
      else $fatal(1, "falling response starts at %g V, not at rest", victim_fall[0]);
    assert (victim_rise[samples - 1] > 0.95 * swing_v && victim_rise[samples - 1] < 1.05 * swing_v)
      else $fatal(1, "rising response ends at %g V, not at the swing %g V",
                  victim_rise[samples - 1], swing_v);
    assert (victim_fall[samples - 1] < -0.95 * swing_v && victim_fall[samples - 1] > -1.05 * swing_v)
      else $fatal(1, "falling response ends at %g V, not at minus the swing %g V",
                  victim_fall[samples - 1], swing_v);

    // deskew code table
    for (int k = 0; k < CODES; k++)
      assert (delay_ps[k] > 0.0) else $fatal(1, "delay_ps[%0d] = %g is not positive", k, delay_ps[k]);
    for (int k = 1; k < CODES; k++)
      assert (delay_ps[k] >= delay_ps[k - 1])
        else $fatal(1, "deskew delay falls from code %0d (%g ps) to code %0d (%g ps)",
                    k - 1, delay_ps[k - 1], k, delay_ps[k]);
  endfunction

  function automatic real end_ps();
    return start_ps + (samples - 1) * step_ps;
  endfunction

  // ==========================================================================
  // Skews
  // ==========================================================================

  // xorshift32, so that Icarus and Verilator draw the same skews
  function automatic int unsigned next_random(int unsigned state);
    int unsigned x;
    x = state;
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    return x;
  endfunction

  // Lane 0 is the transistor slice and keeps no skew.
  function automatic void draw_skews(int seed);
    int unsigned state;
    assert (ui_ps > 0.0) else $fatal(1, "draw_skews before load");
    state = 32'h9e3779b9 ^ unsigned'(seed);
    if (state == 0) state = 32'h1;
    for (int k = 0; k < 8; k++) state = next_random(state);
    lane_skew_ps[0] = 0.0;
    for (int lane = 1; lane < LANES; lane++) begin
      state = next_random(state);
      lane_skew_ps[lane] = ui_ps * (real'(state) / 4294967296.0);
    end
  endfunction

  function automatic void clear_knobs();
    for (int lane = 0; lane < LANES; lane++) begin
      lane_skew_ps[lane]  = 0.0;
      lane_fault[lane]    = FAULT_NONE;
      lane_offset_v[lane] = 0.0;
    end
  endfunction

  // ==========================================================================
  // Responses
  // ==========================================================================

  // Linear interpolation of a response at t_ps after the reference crossing.
  // Before its first sample a response is at rest, after its last settled.
  function automatic real curve(int which, real t_ps);
    real position;
    real fraction;
    int  index;
    real earlier;
    real later;
    position = (t_ps - start_ps) / step_ps;
    if (position <= 0.0) index = 0;
    else if (position >= real'(samples - 1)) index = samples - 1;
    else index = $rtoi(position);
    if (position <= 0.0 || position >= real'(samples - 1)) begin
      case (which)
        CURVE_RISE: return victim_rise[index];
        CURVE_FALL: return victim_fall[index];
        CURVE_FEXT_A: return fext_a[index];
        default: return fext_b[index];
      endcase
    end
    fraction = position - real'(index);
    case (which)
      CURVE_RISE: begin earlier = victim_rise[index]; later = victim_rise[index + 1]; end
      CURVE_FALL: begin earlier = victim_fall[index]; later = victim_fall[index + 1]; end
      CURVE_FEXT_A: begin earlier = fext_a[index]; later = fext_a[index + 1]; end
      default: begin earlier = fext_b[index]; later = fext_b[index + 1]; end
    endcase
    return earlier + fraction * (later - earlier);
  endfunction

  // First and last bit of a window whose transitions still move the line
  // at t_ps; bits[j] starts at j UI.
  function automatic int settled_bit(real t_ps);
    return $rtoi($floor((t_ps - end_ps()) / ui_ps));
  endfunction

  function automatic int moving_bit(real t_ps, real delay);
    return $rtoi($floor((t_ps - delay - start_ps) / ui_ps));
  endfunction

  // Victim voltage at the receive pad, t_ps after the crossing of bits[0].
  // The transition into bits[0] must have settled by then.
  function automatic real victim_voltage(logic [WINDOW-1:0] bits, real t_ps);
    int  first;
    int  last;
    real voltage;
    first = settled_bit(t_ps);
    last = moving_bit(t_ps, 0.0);
    assert (first >= 0 && last < WINDOW)
      else $fatal(1, "victim_voltage at %g ps needs bits %0d to %0d of a %0d-bit window",
                  t_ps, first, last, WINDOW);
    voltage = low_v + (bits[first] ? swing_v : 0.0);
    for (int j = first + 1; j <= last; j++)
      if (bits[j] != bits[j - 1])
        voltage += curve(bits[j] ? CURVE_RISE : CURVE_FALL, t_ps - j * ui_ps);
    return voltage;
  endfunction

  // Far-end crosstalk of one aggressor whose bits[j] starts at
  // (j + aggressor_ui) UI.
  function automatic real crosstalk(int which, logic [WINDOW-1:0] bits, real t_ps);
    int  first;
    int  last;
    real delay;
    real voltage;
    delay = aggressor_ui * ui_ps;
    first = settled_bit(t_ps - delay);
    last = moving_bit(t_ps, delay);
    if (first < 0) first = 0;
    assert (last < WINDOW)
      else $fatal(1, "crosstalk at %g ps needs bit %0d of a %0d-bit window", t_ps, last, WINDOW);
    voltage = 0.0;
    for (int j = first + 1; j <= last; j++)
      if (bits[j] != bits[j - 1])
        voltage += (bits[j] ? 1.0 : -1.0) * curve(which, t_ps - delay - j * ui_ps);
    return voltage;
  endfunction

  // ==========================================================================
  // Sampling instant
  // ==========================================================================

  // Instant of a lane's even or odd decision after the crossing of the bit
  // that its slot carries at zero delay; whole UIs slip bits.
  function automatic real sampling_phase_ps(real skew_ps, logic [5:0] code, bit odd);
    real phase;
    phase = ui_ps / 2.0 + delay_ps[code] + aperture_ps + clock_skew_ps + skew_ps;
    phase += odd ? dcd_3sigma_ps / 2.0 : -dcd_3sigma_ps / 2.0;
    return phase;
  endfunction

endpackage
