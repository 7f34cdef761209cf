// ----------------------------------------------------------------------------
// lane_channel.sv  One physical lane, driver to sampler decisions
// ----------------------------------------------------------------------------

module lane_channel
  import cerd2d_model_pkg::*;
#(
  parameter int LANE = 0
) (
  input  logic        clk,
  input  logic [15:0] tx_word,
  input  logic [5:0]  code,
  output logic [15:0] rx_word
);

  localparam int HISTORY = 128;
  localparam int WORD    = 16;
  localparam int TAPS    = WINDOW;
  localparam int OLDEST  = HISTORY - 3 * WORD;   // first slot of the word decided
  localparam int GROUP   = 6;                    // transitions a table covers
  localparam int GROUPS  = (TAPS + GROUP - 1) / GROUP;
  localparam int ENTRIES = 1 << (GROUP + 1);
  localparam real SETTLED_V = 1.0e-4;

  // Every lane sends PRBS7 while training, so only a lane at the bundle's
  // edge lacks an aggressor.
  localparam bit HAS_A = neighbour_a(LANE) != NO_LANE;
  localparam bit HAS_B = neighbour_b(LANE) != NO_LANE;

  function automatic real abs_v(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // Bit 0 of a history is the oldest, the top bit the last one sent. The
  // oldest word drops out as a new one is captured. The record holds a
  // second history before the decided one, because the aggressors carry the
  // victim's own bits from one PRBS7 period back.
  localparam int RECORD = 2 * HISTORY;

  logic [RECORD-WORD-1:0] kept;

  // ---- responses sampled at the decision instants
  // The sampler decides rising data at its phase plus aperture_split_ps and
  // falling data at its phase less it, so each parity has two instants,
  // indexed {parity, falling}. Tap d of an instant is a transition d bits
  // after the slot's own bit, seen at that instant. They are refreshed
  // whenever the instant or the parameters change.
  real tap_phase  [4];
  int  tap_load   [4];
  int  victim_min [4];
  int  victim_max [4];
  int  fext_min   [4];
  int  fext_max   [4];
  real rise_tap   [4][TAPS];
  real fall_tap   [4][TAPS];
  real fext_a_tap [4][TAPS];
  real fext_b_tap [4][TAPS];

  // Sums of GROUP consecutive taps for every pattern of the GROUP + 1 bits
  // around them, so that a decision costs a few look-ups in Icarus.
  int  victim_groups [4];
  int  fext_groups   [4];
  real victim_table  [4][GROUPS][ENTRIES];
  real fext_a_table  [4][GROUPS][ENTRIES];
  real fext_b_table  [4][GROUPS][ENTRIES];

  initial begin
    rx_word = '0;
    kept    = '0;
    for (int q = 0; q < 4; q++) begin
      tap_phase[q] = -1.0;
      tap_load[q]  = -1;
    end
  end

  function automatic void refresh_taps(logic [1:0] parity, real phase);
    real delay;
    delay = aggressor_ui * ui_ps;
    victim_min[parity] = settled_bit(phase);
    victim_max[parity] = moving_bit(phase, 0.0);
    fext_min[parity]   = settled_bit(phase - delay);
    fext_max[parity]   = moving_bit(phase, delay);
    assert (victim_max[parity] - victim_min[parity] < TAPS && fext_max[parity] - fext_min[parity] < TAPS)
      else $fatal(1, "lane %0d: responses span more than %0d bits", LANE, TAPS);
    assert (OLDEST + victim_min[parity] >= 0 && OLDEST + fext_min[parity] >= 0
            && OLDEST + WORD - 1 + victim_max[parity] < HISTORY
            && OLDEST + WORD - 1 + fext_max[parity] < HISTORY)
      else $fatal(1, "lane %0d: sampling phase %g ps is outside the history", LANE, phase);
    for (int d = victim_min[parity]; d <= victim_max[parity]; d++) begin
      rise_tap[parity][d - victim_min[parity]] = curve(CURVE_RISE, phase - d * ui_ps);
      fall_tap[parity][d - victim_min[parity]] = curve(CURVE_FALL, phase - d * ui_ps);
    end
    for (int d = fext_min[parity]; d <= fext_max[parity]; d++) begin
      fext_a_tap[parity][d - fext_min[parity]] = curve(CURVE_FEXT_A, phase - delay - d * ui_ps);
      fext_b_tap[parity][d - fext_min[parity]] = curve(CURVE_FEXT_B, phase - delay - d * ui_ps);
    end

    // Taps below a tenth of a millivolt are dropped to keep Icarus fast.
    while (victim_max[parity] > victim_min[parity]
           && abs_v(rise_tap[parity][victim_max[parity] - victim_min[parity]]) < SETTLED_V
           && abs_v(fall_tap[parity][victim_max[parity] - victim_min[parity]]) < SETTLED_V)
      victim_max[parity]--;
    while (victim_min[parity] < victim_max[parity]
           && abs_v(rise_tap[parity][1] - swing_v) < SETTLED_V
           && abs_v(fall_tap[parity][1] + swing_v) < SETTLED_V) begin
      for (int k = 0; k < TAPS - 1; k++) begin
        rise_tap[parity][k] = rise_tap[parity][k + 1];
        fall_tap[parity][k] = fall_tap[parity][k + 1];
      end
      victim_min[parity]++;
    end
    while (fext_max[parity] > fext_min[parity]
           && abs_v(fext_a_tap[parity][fext_max[parity] - fext_min[parity]]) < SETTLED_V
           && abs_v(fext_b_tap[parity][fext_max[parity] - fext_min[parity]]) < SETTLED_V)
      fext_max[parity]--;
    while (fext_min[parity] < fext_max[parity]
           && abs_v(fext_a_tap[parity][1]) < SETTLED_V && abs_v(fext_b_tap[parity][1]) < SETTLED_V) begin
      for (int k = 0; k < TAPS - 1; k++) begin
        fext_a_tap[parity][k] = fext_a_tap[parity][k + 1];
        fext_b_tap[parity][k] = fext_b_tap[parity][k + 1];
      end
      fext_min[parity]++;
    end

    build_tables(parity);
    tap_phase[parity] = phase;
    tap_load[parity]  = load_count;
  endfunction

  function automatic void build_tables(logic [1:0] parity);
    int  victim_taps;
    int  fext_taps;
    int  tap;
    int  half;
    real rise;
    real fall;
    real up_a;
    real up_b;
    victim_taps = victim_max[parity] - victim_min[parity];
    fext_taps = fext_max[parity] - fext_min[parity];
    victim_groups[parity] = (victim_taps + GROUP - 1) / GROUP;
    fext_groups[parity] = (fext_taps + GROUP - 1) / GROUP;
    assert (OLDEST + WORD - 1 + victim_min[parity] + GROUP * victim_groups[parity] < HISTORY
            && OLDEST + WORD - 1 + fext_min[parity] + GROUP * fext_groups[parity] < HISTORY)
      else $fatal(1, "lane %0d: tap tables run past the history", LANE);

    // Each table grows one bit at a time: an entry of k + 1 bits is the
    // entry of its lower k bits plus the transition into bit k.
    for (int g = 0; g < victim_groups[parity] || g < fext_groups[parity]; g++) begin
      victim_table[parity][g][0] = 0.0;
      victim_table[parity][g][1] = 0.0;
      fext_a_table[parity][g][0] = 0.0;
      fext_a_table[parity][g][1] = 0.0;
      fext_b_table[parity][g][0] = 0.0;
      fext_b_table[parity][g][1] = 0.0;
      for (int k = 1; k <= GROUP; k++) begin
        tap = g * GROUP + k;
        half = 1 << k;
        rise = tap <= victim_taps ? rise_tap[parity][tap] : 0.0;
        fall = tap <= victim_taps ? fall_tap[parity][tap] : 0.0;
        up_a = tap <= fext_taps ? fext_a_tap[parity][tap] : 0.0;
        up_b = tap <= fext_taps ? fext_b_tap[parity][tap] : 0.0;
        for (int entry = 0; entry < half; entry++) begin
          // bit k set: a rise where bit k - 1 is clear
          if (entry[k - 1]) begin
            victim_table[parity][g][half + entry] = victim_table[parity][g][entry];
            fext_a_table[parity][g][half + entry] = fext_a_table[parity][g][entry];
            fext_b_table[parity][g][half + entry] = fext_b_table[parity][g][entry];
          end else begin
            victim_table[parity][g][half + entry] = victim_table[parity][g][entry] + rise;
            fext_a_table[parity][g][half + entry] = fext_a_table[parity][g][entry] + up_a;
            fext_b_table[parity][g][half + entry] = fext_b_table[parity][g][entry] + up_b;
          end
          // bit k clear: a fall where bit k - 1 is set
          if (entry[k - 1]) begin
            victim_table[parity][g][entry] += fall;
            fext_a_table[parity][g][entry] -= up_a;
            fext_b_table[parity][g][entry] -= up_b;
          end
        end
      end
    end
  endfunction

  // ---- line voltage at one slot's instant
  function automatic real line_voltage(logic [HISTORY-1:0] victim, logic [HISTORY-1:0] aggressor_a,
                                       logic [HISTORY-1:0] aggressor_b, int position,
                                       logic [1:0] parity);
    real voltage;
    int  first;

    first = position + victim_min[parity];
    voltage = low_v + (victim[first] ? swing_v : 0.0);
    for (int g = 0; g < victim_groups[parity]; g++)
      voltage += victim_table[parity][g][victim[first + g * GROUP +: GROUP + 1]];

    first = position + fext_min[parity];
    for (int g = 0; g < fext_groups[parity]; g++) begin
      if (HAS_A) voltage += fext_a_table[parity][g][aggressor_a[first + g * GROUP +: GROUP + 1]];
      if (HAS_B) voltage += fext_b_table[parity][g][aggressor_b[first + g * GROUP +: GROUP + 1]];
    end
    return voltage;
  endfunction

  // ---- word path
  // The word captured at one clock edge is decided two edges later. A
  // sampling phase of more than a UI decides a later bit in each slot, so
  // the received word slips by whole bits.
  always @(posedge clk) begin : word_path
    logic [RECORD-1:0]  record;
    logic [HISTORY-1:0] victim;
    logic [HISTORY-1:0] aggressor_a;
    logic [HISTORY-1:0] aggressor_b;
    logic [WORD-1:0]    decided;
    logic               rising;
    logic               falling;
    real                phase;
    assert (loaded) else $fatal(1, "lane_channel %0d clocked before the model was loaded", LANE);

    // An aggressor at shift s carries PRBS7 bit n + s in the victim's bit n,
    // which is the victim's own bit 127 - s back once the lane sends PRBS7.
    // Before that it carries the victim's earlier words.
    record = {tx_word, kept};
    for (int i = 0; i < WORD; i++) record[RECORD - WORD + i] = tx_word[i] === 1'b1;
    victim      = record[RECORD-1 -: HISTORY];
    aggressor_a = record[HISTORY - PRBS_PERIOD + shift_a +: HISTORY];
    aggressor_b = record[HISTORY - PRBS_PERIOD + shift_b +: HISTORY];

    for (int q = 0; q < 4; q++) begin
      phase = sampling_phase_ps(lane_skew_ps[LANE], code, q[1])
            + (q[0] ? -aperture_split_ps : aperture_split_ps);
      if (phase != tap_phase[q] || tap_load[q] != load_count) refresh_taps(q[1:0], phase);
    end

    // Rising data is taken if it crossed by the rising instant, falling data
    // if it crossed by the falling one, so the later instant's decision
    // stands only when it favours the level that the earlier one rejects.
    for (int i = 0; i < WORD; i++)
      case (lane_fault[LANE])
        FAULT_OPEN, FAULT_STUCK1: decided[i] = 1'b1;
        FAULT_STUCK0:             decided[i] = 1'b0;
        default: begin
          rising = line_voltage(victim, aggressor_a, aggressor_b, OLDEST + i, {i[0], 1'b0})
                   + lane_offset_v[LANE] > vref_v;
          falling = line_voltage(victim, aggressor_a, aggressor_b, OLDEST + i, {i[0], 1'b1})
                    + lane_offset_v[LANE] > vref_v;
          decided[i] = aperture_split_ps >= 0.0 ? rising | falling : rising & falling;
        end
      endcase

    kept    <= record[RECORD-1:WORD];
    rx_word <= decided;
  end

endmodule
