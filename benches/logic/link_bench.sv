// ----------------------------------------------------------------------------
// link_bench.sv  Both dies trained around the lane model
// ----------------------------------------------------------------------------

`timescale 1ps/1fs

module link_bench;

  import cerd2d_model_pkg::*;
  import cerd2d_eye_pkg::*;
  import cerd2d_margin_pkg::run_from_plusargs;

  localparam int LANES      = cerd2d_pkg::LANES;
  localparam int DATA_LANES = cerd2d_pkg::DATA_LANES;
  localparam int CODES      = 64;

  // ==========================================================================
  // Case settings
  // ==========================================================================

  localparam int    TRAIN_LIMIT     = 20000;     // local cycles allowed for training
  localparam int    DATA_WORDS      = 1500;      // words checked after link up
  localparam int    TRAINING_WORDS  = 256;       // the same for a training run
  localparam int    LONG_WORDS      = 45000;     // 100 ppm run, over four words of drift
  localparam int    SEED_COUNT      = 40;        // skew draws of a seeds case
  localparam int    SEED_WORDS      = 200;       // words checked for each draw
  localparam int    REPAIR_WORDS    = 300;       // words checked after a repair
  localparam int    LATE_BITS       = 72;        // a lane this late fails alignment
  localparam int    SPARSE_WORDS    = 100;       // lane words between sparse bit errors
  localparam int    COUNTED_SPARSE  = 300;       // the same for the error counter case
  localparam int    COUNTED_WORDS   = 4500;      // words run with errors in that case
  localparam int    STEP_TIMEOUT    = 2048;      // reset value of the time-out register
  localparam int    MONITOR_CYCLES  = 512;       // two clock monitor windows
  localparam int    RESTART_WORDS   = 200;       // words checked after each restart
  localparam int    RESTART_FIRST   = 260;       // restarts from reset, first and last
  localparam int    RESTART_LAST    = 320;
  localparam int    VERIFY_LAST     = 60;        // restarts into START_VERIFY, last and step
  localparam int    VERIFY_STEP     = 10;
  localparam int    ROUND_TRIPS     = 10;        // second restarts within one round trip
  localparam real   BUDGET_PS       = 1.5;       // deskew quantisation and centring

  typedef enum int {
    RESET,
    TRAINING,
    ALL_GOOD,
    LANE_OPEN,
    THREE_FAILED,
    CLOCK_ABSENT,
    CLOCK_LOST,
    SIDEBAND_CUT,
    STUCK_ZERO,
    STUCK_ONE,
    SKEWS_WHOLE_UI,
    WINDOWS_TWO,
    WINDOWS_THREE,
    CLOSED_ALL,
    CLOSED_SIX,
    PPM_100,
    SEEDS_TYPICAL,
    SEEDS_FAST,
    REPAIR,
    RESTART,
    SPARSE_COUNTED,
    RESTART_TIMINGS,
    RESTART_ROUND_TRIP,
    MODEL_RUN,
    UNKNOWN
  } case_t;

  case_t which;

  // Case names map to an enum once, because Icarus matched string case items
  // wrongly here.
  function automatic case_t case_of(input string name);
    if (name == "reset") return RESET;
    if (name == "training") return TRAINING;
    if (name == "training_slow") return TRAINING;
    if (name == "all_good") return ALL_GOOD;
    if (name == "lane_open") return LANE_OPEN;
    if (name == "three_lanes_failed") return THREE_FAILED;
    if (name == "clock_absent") return CLOCK_ABSENT;
    if (name == "clock_lost_search") return CLOCK_LOST;
    if (name == "sideband_cut") return SIDEBAND_CUT;
    if (name == "stuck_zero") return STUCK_ZERO;
    if (name == "stuck_one") return STUCK_ONE;
    if (name == "skews_whole_ui") return SKEWS_WHOLE_UI;
    if (name == "windows_two") return WINDOWS_TWO;
    if (name == "windows_three") return WINDOWS_THREE;
    if (name == "closed_all") return CLOSED_ALL;
    if (name == "closed_six") return CLOSED_SIX;
    if (name == "ppm_100") return PPM_100;
    if (name == "seeds_typical") return SEEDS_TYPICAL;
    if (name == "seeds_fast") return SEEDS_FAST;
    if (name == "repair") return REPAIR;
    if (name == "restart_link_up") return RESTART;
    if (name == "sparse_errors_counted") return SPARSE_COUNTED;
    if (name == "restart_timings") return RESTART_TIMINGS;
    if (name == "restart_round_trip") return RESTART_ROUND_TRIP;
    if (name == "model") return MODEL_RUN;
    return UNKNOWN;
  endfunction

  string case_name;
  string params_file;
  string codes_file;
  string trace_file;
  int    seed;
  int    failed_lane;
  int    second_failed_lane;
  real   ppm;

  // ==========================================================================
  // Clocks
  // ==========================================================================

  // The transmit word clock rises with every other clk16 edge, both from one
  // process so that no delta cycle separates them. The forwarded clocks are
  // gated copies, switched only while both are low.
  logic tx_clk16 = 1'b0;
  logic tx_clk   = 1'b0;
  logic rx_clk   = 1'b0;
  logic fwd_run  = 1'b0;
  logic fwd_clk16;
  logic fwd_clk32;
  real  rx_half_ps = 640.0;

  always begin
    #(320.0);
    tx_clk16 = ~tx_clk16;
    if (tx_clk16)
      tx_clk = ~tx_clk;
  end

  initial begin
    #(413.0);
    forever #(rx_half_ps) rx_clk = ~rx_clk;
  end

  assign fwd_clk16 = tx_clk16 & fwd_run;
  assign fwd_clk32 = tx_clk & fwd_run;

  task automatic set_forwarded(input logic run);
    do @(negedge tx_clk16); while (tx_clk);
    fwd_run = run;
  endtask

  // ==========================================================================
  // Dies, lanes and sideband
  // ==========================================================================

  logic                        reset;
  logic [DATA_LANES-1:0][31:0] tx_data;
  logic                        tx_ready;
  logic [LANES-1:0][15:0]      tx_lane_word;
  logic [LANES-1:0][15:0]      rx_lane_word;
  logic [LANES-1:0][5:0]       lane_code;
  logic                        clock_lane_enable;
  logic [1:0]                  tx_state;
  logic                        tx_timed_out;
  logic [DATA_LANES-1:0][31:0] rx_data;
  logic                        rx_valid;
  logic                        link_up;
  logic                        training_failed;
  logic                        sb_forward_clock;
  logic                        sb_forward_data;
  logic                        sb_back_clock;
  logic                        sb_back_data;
  logic                        sb_cut = 1'b0;
  logic [3:0]                  reg_address    = '0;
  logic                        reg_write      = 1'b0;
  logic [31:0]                 reg_write_data = '0;
  logic [31:0]                 reg_read_data;

  cerd2d_tx tx (
    .clk               (tx_clk),
    .clk16             (tx_clk16),
    .reset             (reset),
    .tx_data           (tx_data),
    .tx_ready          (tx_ready),
    .lane_word         (tx_lane_word),
    .clock_lane_enable (clock_lane_enable),
    .sb_clock_out      (sb_back_clock),
    .sb_data_out       (sb_back_data),
    .sb_clock_in       (sb_forward_clock),
    .sb_data_in        (sb_forward_data),
    .state             (tx_state),
    .timed_out         (tx_timed_out)
  );

  cerd2d_rx rx (
    .clk             (rx_clk),
    .reset           (reset),
    .fwd_clk16       (fwd_clk16),
    .fwd_clk32       (fwd_clk32),
    .lane_word       (rx_lane_word),
    .lane_code       (lane_code),
    .rx_data         (rx_data),
    .rx_valid        (rx_valid),
    .sb_clock_out    (sb_forward_clock),
    .sb_data_out     (sb_forward_data),
    .sb_clock_in     (sb_back_clock),
    .sb_data_in      (sb_back_data & !sb_cut),
    .reg_address     (reg_address),
    .reg_write       (reg_write),
    .reg_write_data  (reg_write_data),
    .reg_read_data   (reg_read_data),
    .link_up         (link_up),
    .training_failed (training_failed)
  );

  // ---- repair map that the transmit die applied last
  // An IDLE message clears the transmit die's map, so the map is taken only
  // while the die trains.
  logic [11:0] applied_map = '0;

  always @(posedge tx_clk)
    if (tx_state != cerd2d_pkg::TX_IDLE)
      applied_map <= tx.map;

  // ---- lanes and their faults
  // Two lanes can be crossed between the dies. A late lane arrives LATE_BITS
  // later, and a sparse lane has one bit inverted every sparse_period lane
  // words. The bits inverted on lane 0 are counted.
  localparam int PAST = 128;

  int                     cross_first  = -1;
  int                     cross_second = -1;
  int                     sparse_period = SPARSE_WORDS;
  int                     flips         = 0;
  bit                     late   [LANES];
  bit                     sparse [LANES];
  logic [LANES-1:0][15:0] channel_in;
  logic [LANES-1:0][15:0] channel_out;
  logic [PAST-1:0]        past [LANES];
  int                     lane_words = 0;

  initial
    for (int lane = 0; lane < LANES; lane++) begin
      late[lane]   = 1'b0;
      sparse[lane] = 1'b0;
      past[lane]   = '0;
    end

  function automatic logic [15:0] sent_word(input int lane, input logic [LANES-1:0][15:0] words);
    for (int other = 0; other < LANES; other++)
      if ((lane == cross_first && other == cross_second) || (lane == cross_second && other == cross_first))
        return words[other];
    return words[lane];
  endfunction

  always @(posedge fwd_clk16) begin
    lane_words <= lane_words + 1;
    if (sparse[0] && lane_words % sparse_period == 0)
      flips <= flips + 1;
    for (int lane = 0; lane < LANES; lane++)
      past[lane] <= {channel_out[lane], past[lane][PAST-1:16]};
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    logic [PAST+15:0] stream;
    logic [15:0]      flip;

    assign channel_in[lane]   = sent_word(lane, tx_lane_word);
    assign stream             = {channel_out[lane], past[lane]};
    assign flip               = sparse[lane] && lane_words % sparse_period == 0 ? 16'h0020 : 16'h0000;
    assign rx_lane_word[lane] = (late[lane] ? stream[PAST - LATE_BITS +: 16] : channel_out[lane]) ^ flip;

    lane_channel #(.LANE(lane)) channel (
      .clk     (fwd_clk16),
      .tx_word (channel_in[lane]),
      .code    (lane_code[lane]),
      .rx_word (channel_out[lane])
    );
  end

  // ==========================================================================
  // Register access on the local clock
  // ==========================================================================

  task automatic write_register(input logic [3:0] address, input logic [31:0] data);
    @(negedge rx_clk);
    reg_address    = address;
    reg_write_data = data;
    reg_write      = 1'b1;
    @(negedge rx_clk);
    reg_write = 1'b0;
  endtask

  task automatic read_register(input logic [3:0] address, output logic [31:0] data);
    @(negedge rx_clk);
    reg_address = address;
    @(negedge rx_clk);
    @(negedge rx_clk);
    data = reg_read_data;
  endtask

  // ==========================================================================
  // User data: an invertible scramble of the word index, keyed by lane
  // ==========================================================================

  function automatic logic [31:0] scramble(input logic [31:0] index);
    logic [31:0] mixed;
    mixed = index * 32'h9E3779B1;
    return mixed ^ (mixed >> 16);
  endfunction

  function automatic logic [31:0] unscramble(input logic [31:0] word);
    logic [31:0] mixed;
    mixed = word ^ (word >> 16);
    return mixed * 32'h0E8B2F51;
  endfunction

  function automatic logic [31:0] lane_key(input int lane);
    return 32'h1F2E3D4C * (lane + 1);
  endfunction

  logic [31:0] word_index = '0;

  always @(posedge tx_clk)
    if (tx_ready)
      word_index <= word_index + 32'd1;

  // ---- PRBS7 as user data, for the error counter case
  // The words continue one PRBS7 sequence from one transmit clock to the
  // next, so the receive checkers stay locked in link up.
  bit          prbs_data = 1'b0;
  logic [6:0]  prbs_state = 7'h7F;
  logic [38:0] prbs_bits;
  logic [31:0] prbs_word;

  function automatic logic [38:0] prbs_extend(input logic [6:0] last);
    logic [38:0] bits;
    bits[6:0] = last;
    for (int bit_index = 7; bit_index < 39; bit_index++)
      bits[bit_index] = bits[bit_index - 6] ^ bits[bit_index - 7];
    return bits;
  endfunction

  assign prbs_bits = prbs_extend(prbs_state);
  assign prbs_word = prbs_bits[38:7];

  always @(posedge tx_clk)
    prbs_state <= prbs_bits[38:32];

  always_comb
    for (int lane = 0; lane < DATA_LANES; lane++)
      tx_data[lane] = prbs_data ? prbs_word : scramble(word_index) ^ lane_key(lane);

  // ---- receive check
  int          data_words  = 0;
  int          data_errors = 0;
  logic        data_started = 1'b0;
  logic [31:0] last_index;

  always @(posedge fwd_clk32)
    if (!rx_valid)
      data_started = 1'b0;
    else begin : receive_check
      logic [31:0] index;
      logic        bad;
      index = unscramble(rx_data[0] ^ lane_key(0));
      bad   = data_started && index != last_index + 32'd1;
      for (int lane = 1; lane < DATA_LANES; lane++)
        if (unscramble(rx_data[lane] ^ lane_key(lane)) != index)
          bad = 1'b1;
      if (bad)
        data_errors++;
      data_words++;
      data_started = 1'b1;
      last_index   = index;
    end

  // ---- errored words of received PRBS7, as the checker defines them
  bit         prbs_counting = 1'b0;
  int         prbs_errored [DATA_LANES];
  logic [6:0] prbs_history [DATA_LANES];

  initial
    for (int lane = 0; lane < DATA_LANES; lane++)
      prbs_errored[lane] = 0;

  always @(posedge fwd_clk32)
    if (rx_valid && prbs_data)
      for (int lane = 0; lane < DATA_LANES; lane++) begin : prbs_check
        logic [38:0] stream;
        logic        errored;
        stream  = {rx_data[lane], prbs_history[lane]};
        errored = stream[7:1] == 7'd0;
        for (int bit_index = 0; bit_index < 32; bit_index++)
          if (stream[bit_index + 7] != (stream[bit_index + 1] ^ stream[bit_index]))
            errored = 1'b1;
        if (errored && prbs_counting)
          prbs_errored[lane]++;
        prbs_history[lane] = stream[38:32];
      end

  // ==========================================================================
  // Sweep trace from the sequencer
  // ==========================================================================

  bit sweep_pass [LANES][CODES];
  int sweep_steps = 0;
  int idle_steps  = 0;

  always @(posedge rx_clk)
    if (rx.sequencer.search_step) begin
      for (int lane = 0; lane < LANES; lane++)
        sweep_pass[lane][rx.sequencer.sweep_code] = !rx.sequencer.op_fail[lane];
      sweep_steps++;
      if (tx_state != cerd2d_pkg::TX_PRBS)
        idle_steps++;
    end

  // ==========================================================================
  // Model eye and sampling phases
  // ==========================================================================

  real eye_centre_ps;
  real eye_width_ps;
  real lane_centre_ps [LANES];
  real lane_width_ps  [LANES];
  int  closed_lanes;
  real largest_error   = -1.0;
  real least_headroom  = 1.0e9;
  int  cut_off_lanes   = 0;

  // Each lane's eye is the widest gap between the line's crossings of the
  // reference, with the aggressors that its channel carries at the model's
  // shifts, as the samplers see it: rising data is decided
  // aperture_split_ps after the falling data. A lane at the bundle's edge
  // trains with one aggressor, so its eye is its own. Lane 0's eye, with
  // both, is the one reported.
  task automatic find_eye();
    real left_ps;
    real right_ps;
    build_waves();
    for (int lane = 0; lane < LANES; lane++) begin
      find_crossings(neighbour_a(lane) != NO_LANE ? shift_a : QUIET,
                     neighbour_b(lane) != NO_LANE ? shift_b : QUIET, vref_v, aperture_split_ps);
      eye_edges(left_ps, right_ps);
      lane_width_ps[lane]  = right_ps - left_ps;
      lane_centre_ps[lane] = wrap((left_ps + right_ps) / 2.0);
    end
    eye_width_ps  = lane_width_ps[0];
    eye_centre_ps = lane_centre_ps[0];
  endtask

  function automatic real wrap(real phase_ps);
    real ui;
    ui = ui_ps;
    return phase_ps - ui * $floor(phase_ps / ui);
  endfunction

  function automatic real distance(real a_ps, real b_ps);
    real d;
    d = wrap(a_ps - b_ps);
    return d > ui_ps / 2.0 ? ui_ps - d : d;
  endfunction

  // mean of the even and odd instants, modulo the UI
  function automatic real lane_phase(int lane, int code);
    return wrap((sampling_phase_ps(lane_skew_ps[lane], 6'(code), 1'b0)
                 + sampling_phase_ps(lane_skew_ps[lane], 6'(code), 1'b1)) / 2.0);
  endfunction

  // skew that puts code 0 of any lane at a phase
  function automatic real skew_for_phase(real phase_ps);
    return wrap(phase_ps - (sampling_phase_ps(0.0, 6'd0, 1'b0) + sampling_phase_ps(0.0, 6'd0, 1'b1)) / 2.0);
  endfunction

  function automatic bit closed_at(int lane, real phase_ps);
    return distance(phase_ps, lane_centre_ps[lane]) > lane_width_ps[lane] / 2.0;
  endfunction

  function automatic real closed_phase(int lane);
    return wrap(lane_centre_ps[lane] + ui_ps / 2.0);
  endfunction

  // ==========================================================================
  // Checks and report
  // ==========================================================================

  int    checks       = 0;
  int    failures     = 0;
  int    unknown_bits = 0;
  string draw_label   = "";

  task automatic check(input bit good, input string what);
    checks++;
    if (!good) begin
      failures++;
      $display("check %s: FAIL %s%s", case_name, draw_label, what);
    end
  endtask

  function automatic int count_unknown();
    logic [2047:0] outputs;
    int            count;
    outputs = {tx_ready, tx_lane_word, clock_lane_enable, sb_back_clock, sb_back_data,
               tx_state, tx_timed_out, lane_code, rx_data, rx_valid, sb_forward_clock,
               sb_forward_data, reg_read_data, link_up, training_failed};
    count = 0;
    for (int k = 0; k < $bits(tx_ready) + $bits(tx_lane_word) + $bits(clock_lane_enable) + 2
                        + $bits(tx_state) + $bits(tx_timed_out) + $bits(lane_code) + $bits(rx_data)
                        + $bits(rx_valid) + 2 + $bits(reg_read_data) + 2; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1)
        count++;
    return count;
  endfunction

  // every address that the register block decodes
  task automatic count_register_unknown(output int count);
    logic [31:0] value;
    count = 0;
    for (int address = 0; address < cerd2d_pkg::REGISTERS; address++) begin
      read_register(4'(address), value);
      for (int bit_index = 0; bit_index < 32; bit_index++)
        if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
          count++;
    end
  endtask

  // ---- status as read through the register block
  logic [31:0]           status;
  logic [31:0]           repair;
  logic [31:0]           lane_fail;
  logic [LANES-1:0][5:0] codes_read;
  logic [LANES-1:0]      in_use;
  int                    ui_codes_register;
  int                    min_width_register;

  task automatic read_status();
    logic [31:0] value;
    read_register(4'd1, status);
    read_register(4'd2, repair);
    read_register(4'd3, lane_fail);
    read_register(4'd4, value);
    ui_codes_register = int'(value[6:0]);
    read_register(4'd5, value);
    min_width_register = int'(value[5:0]);
    for (int group = 0; group < 5; group++) begin
      read_register(4'(8 + group), value);
      for (int slot = 0; slot < 4; slot++)
        if (4 * group + slot < LANES)
          codes_read[4 * group + slot] = value[8 * slot +: 6];
    end
    for (int lane = 0; lane < LANES; lane++)
      in_use[lane] = cerd2d_pkg::logical_lane(5'(lane), {repair[13:8], repair[5:0]}) != 6'h3F;
  endtask

  function automatic string state_name(input logic [3:0] state);
    case (state)
      cerd2d_pkg::RX_LINK_UP: return "LINKUP";
      cerd2d_pkg::RX_FAILED:  return "FAIL";
      default:                return "TRAINING";
    endcase
  endfunction

  function automatic string cause_name(input logic [3:0] cause);
    case (cause)
      cerd2d_pkg::CAUSE_NONE:       return "none";
      cerd2d_pkg::CAUSE_CLOCK_LOST: return "clock_lost";
      cerd2d_pkg::CAUSE_SIDEBAND:   return "sideband";
      cerd2d_pkg::CAUSE_DATAPATH:   return "datapath";
      cerd2d_pkg::CAUSE_LANES:      return "lanes";
      cerd2d_pkg::CAUSE_ALIGN:      return "align";
      cerd2d_pkg::CAUSE_VERIFY:     return "verify";
      default:                      return "unknown";
    endcase
  endfunction

  // ---- passing runs of a lane's sweep
  function automatic int windows(int lane, int width);
    int count;
    int run;
    count = 0;
    run   = 0;
    for (int code = 0; code < CODES; code++) begin
      run = sweep_pass[lane][code] ? run + 1 : 0;
      if (run == width) count++;
    end
    return count;
  endfunction

  function automatic bit bounded_run(int lane);
    int run;
    int start;
    run = 0;
    for (int code = 0; code < CODES; code++)
      if (sweep_pass[lane][code]) begin
        if (run == 0) start = code;
        run++;
        if (code == CODES - 1) run = 0;
      end else begin
        if (run >= min_width_register && start > 0) return 1'b1;
        run = 0;
      end
    return 1'b0;
  endfunction

  // deskew delay at a fractional code, held at the ends of the table
  function automatic real delay_at(real code);
    int  low;
    real fraction;
    if (code <= 0.0) return delay_ps[0];
    if (code >= CODES - 1) return delay_ps[CODES - 1];
    low      = $rtoi($floor(code));
    fraction = code - low;
    return delay_ps[low] + fraction * (delay_ps[low + 1] - delay_ps[low]);
  endfunction

  // Error that the UI register alone makes on a lane with no bounded run:
  // the delay spanned by half the register's UI from the centre of the
  // failing gap, toward the wider cut-off run, less half a UI.
  function automatic real register_error(int lane);
    int  low_width;
    int  high_width;
    bit  low_kept;
    bit  high_kept;
    real centre;
    real target;
    low_width  = 0;
    high_width = 0;
    while (low_width < CODES && sweep_pass[lane][low_width]) low_width++;
    while (high_width < CODES && sweep_pass[lane][CODES - 1 - high_width]) high_width++;
    low_kept  = low_width >= min_width_register;
    high_kept = high_width >= min_width_register;
    if (low_width == CODES || !(low_kept || high_kept)) return 0.0;
    centre = (low_width + CODES - 1 - high_width) / 2.0;
    target = high_kept && (!low_kept || high_width >= low_width) ? centre + ui_codes_register / 2.0
                                                                 : centre - ui_codes_register / 2.0;
    return abs_ps(abs_ps(delay_at(target) - delay_at(centre)) - ui_ps / 2.0);
  endfunction

  function automatic real abs_ps(real value);
    return value < 0.0 ? -value : value;
  endfunction

  // The logic takes the middle code of a run, whose delay differs from the
  // middle of the run's delays where the code table bends.
  function automatic real curvature_error(int lane, int code);
    int first;
    int last;
    first = code;
    last  = code;
    while (first > 0 && sweep_pass[lane][first - 1]) first--;
    while (last < CODES - 1 && sweep_pass[lane][last + 1]) last++;
    return abs_ps(delay_at((first + last) / 2.0) - (delay_ps[first] + delay_ps[last]) / 2.0);
  endfunction

  // ---- codes against the model eye
  // A bounded run is centred within the budget and the bend of the code
  // table across it. A cut-off eye carries the error of the fixed UI
  // register instead, which the table of the corner sets at each lane.
  task automatic check_codes();
    real allowed;
    real error;
    real worst;
    int  worst_lane;
    real largest;
    int  largest_lane;
    worst        = -1.0e9;
    worst_lane   = 0;
    largest      = -1.0;
    largest_lane = 0;
    for (int lane = 0; lane < LANES; lane++)
      if (in_use[lane]) begin
        allowed = BUDGET_PS + (bounded_run(lane) ? curvature_error(lane, codes_read[lane])
                                                  : register_error(lane));
        error = distance(lane_phase(lane, codes_read[lane]), lane_centre_ps[lane]);
        check(sweep_pass[lane][codes_read[lane]],
              $sformatf("lane %0d code %0d failed in the sweep", lane, codes_read[lane]));
        check(error <= allowed,
              $sformatf("lane %0d code %0d is %.2f ps from the eye centre, allowed %.2f ps",
                        lane, codes_read[lane], error, allowed));
        if (error - allowed > worst) begin
          worst      = error - allowed;
          worst_lane = lane;
        end
        if (error > largest) begin
          largest      = error;
          largest_lane = lane;
        end
        if (!bounded_run(lane))
          cut_off_lanes++;
      end
    if (largest > largest_error) largest_error = largest;
    if (-worst < least_headroom) least_headroom = -worst;
    if (which == SEEDS_TYPICAL || which == SEEDS_FAST || which == RESTART_TIMINGS
        || which == RESTART_ROUND_TRIP)
      return;
    $display("note %s: largest centring error %.2f ps (lane %0d), least headroom %.2f ps (lane %0d)",
             case_name, largest, largest_lane, -worst, worst_lane);
  endtask

  task automatic check_link_up(input int words);
    int start_words;
    int start_errors;
    check(status[3:0] == cerd2d_pkg::RX_LINK_UP,
          $sformatf("state %0d cause %s, expected link up", status[3:0], cause_name(status[7:4])));
    check(codes_read == lane_code, "codes read back differ from the lane code outputs");
    check(tx_state == cerd2d_pkg::TX_LINK_UP, "transmit die is not in link up");
    if (status[3:0] != cerd2d_pkg::RX_LINK_UP)
      return;
    start_words  = data_words;
    start_errors = data_errors;
    repeat (words) @(posedge fwd_clk32);
    check(data_words - start_words >= words - 2,
          $sformatf("%0d words received of %0d", data_words - start_words, words));
    check(data_errors == 0, $sformatf("%0d words received in error", data_errors));
    check(link_up && tx_ready, "link dropped while data ran");
  endtask

  task automatic check_repaired(input int lane);
    check(!in_use[lane], $sformatf("lane %0d still in use", lane));
    check(lane_fail[lane], $sformatf("lane %0d not marked failed", lane));
    check(status[14:10] == 5'd1, $sformatf("%0d failed lanes counted, expected 1", status[14:10]));
    check(tx.map == {repair[13:8], repair[5:0]}, "transmit die holds another repair map");
  endtask

  task automatic check_applied_map();
    check({repair[13:8], repair[5:0]} == applied_map,
          $sformatf("repair map %03h after FAIL, the transmit die applied %03h",
                    {repair[13:8], repair[5:0]}, applied_map));
  endtask

  task automatic check_failed(input logic [3:0] cause);
    check(status[3:0] == cerd2d_pkg::RX_FAILED && status[7:4] == cause,
          $sformatf("state %0d cause %s, expected FAIL with %s", status[3:0],
                    cause_name(status[7:4]), cause_name(cause)));
    check(training_failed && !link_up && !rx_valid, "status pins do not show the failure");
  endtask

  // ==========================================================================
  // Error counters
  // ==========================================================================

  task automatic read_errors(input int lane, output logic [31:0] value);
    write_register(4'd13, 32'(lane));
    repeat (32) @(posedge rx_clk);
    read_register(4'd14, value);
    check(value[20:16] == 5'(lane), $sformatf("ERRORS holds the count of lane %0d, expected lane %0d",
                                              value[20:16], lane));
  endtask

  // Lane 0 has one bit inverted every COUNTED_SPARSE lane words for
  // COUNTED_WORDS words of link up. Its counter must equal the errored words
  // that the bench's own checker finds in lane 0's received data, which is
  // one or two for each inverted bit, and every other counter must read 0.
  task automatic check_counted_errors();
    logic [31:0] value;
    int          counted;
    check(status[3:0] == cerd2d_pkg::RX_LINK_UP,
          $sformatf("state %0d cause %s, expected link up", status[3:0], cause_name(status[7:4])));
    check(lane_fail[LANES-1:0] == '0, $sformatf("failed lanes %05h, expected none", lane_fail[LANES-1:0]));
    if (status[3:0] != cerd2d_pkg::RX_LINK_UP)
      return;

    // ---- clean link up first
    repeat (64) @(posedge fwd_clk32);
    read_errors(0, value);
    check(value[15:0] == 16'd0, $sformatf("lane 0 counted %0d words before any error", value[15:0]));

    // ---- errors on lane 0
    @(negedge fwd_clk16);
    flips         = 0;
    sparse[0]     = 1'b1;
    prbs_counting = 1'b1;
    repeat (COUNTED_WORDS) @(posedge fwd_clk32);
    @(negedge fwd_clk16);
    sparse[0] = 1'b0;
    repeat (32) @(posedge fwd_clk32);
    prbs_counting = 1'b0;

    // ---- counts
    check(flips > 0 && prbs_errored[0] >= flips && prbs_errored[0] <= 2 * flips,
          $sformatf("%0d errored words received for %0d inverted bits", prbs_errored[0], flips));
    for (int lane = 1; lane < DATA_LANES; lane++)
      check(prbs_errored[lane] == 0, $sformatf("lane %0d received %0d errored words", lane, prbs_errored[lane]));
    for (int lane = 0; lane < LANES; lane++) begin
      read_errors(lane, value);
      if (lane == 0) begin
        counted = int'(value[15:0]);
        check(counted == prbs_errored[0],
              $sformatf("lane 0 counted %0d errored words, received %0d", counted, prbs_errored[0]));
      end else
        check(value[15:0] == 16'd0, $sformatf("lane %0d counted %0d errored words, expected 0", lane, value[15:0]));
    end
    check(link_up && tx_ready, "link dropped while data ran");
    read_register(4'd3, value);
    check(value[LANES-1:0] == '0, $sformatf("failed lanes %05h after the errors, expected none", value[LANES-1:0]));
    $display("note %s: %0d bits inverted on lane 0, %0d errored words received, lane 0 counted %0d",
             case_name, flips, prbs_errored[0], counted);
  endtask

  // ==========================================================================
  // Repair cases
  // ==========================================================================

  // Up to three faulty lanes, each with its kind, from +lane_a=, +kind_a= and
  // the same for b and c. Two lanes of kind cross are crossed with each other.
  localparam int KIND_NONE   = 0;
  localparam int KIND_OPEN   = 1;
  localparam int KIND_STUCK0 = 2;
  localparam int KIND_STUCK1 = 3;
  localparam int KIND_LATE   = 4;
  localparam int KIND_SPARSE = 5;
  localparam int KIND_CROSS  = 6;

  int lane_kind [LANES];

  function automatic int kind_of(input string name);
    if (name == "open") return KIND_OPEN;
    if (name == "stuck0") return KIND_STUCK0;
    if (name == "stuck1") return KIND_STUCK1;
    if (name == "late") return KIND_LATE;
    if (name == "sparse") return KIND_SPARSE;
    if (name == "cross") return KIND_CROSS;
    return KIND_NONE;
  endfunction

  task automatic read_fault(input string letter);
    string kind;
    int    lane;
    if (!$value$plusargs({"lane_", letter, "=%d"}, lane))
      return;
    if (!$value$plusargs({"kind_", letter, "=%s"}, kind))
      $fatal(1, "lane_%s without kind_%s", letter, letter);
    if (lane < 0 || lane >= LANES || lane_kind[lane] != KIND_NONE || kind_of(kind) == KIND_NONE)
      $fatal(1, "fault %s: lane %0d kind %s is not a new lane with a known kind", letter, lane, kind);
    lane_kind[lane] = kind_of(kind);
    case (lane_kind[lane])
      KIND_OPEN:   lane_fault[lane] = FAULT_OPEN;
      KIND_STUCK0: lane_fault[lane] = FAULT_STUCK0;
      KIND_STUCK1: lane_fault[lane] = FAULT_STUCK1;
      KIND_LATE:   late[lane] = 1'b1;
      KIND_SPARSE: sparse[lane] = 1'b1;
      default:
        if (cross_first < 0)
          cross_first = lane;
        else if (cross_second < 0)
          cross_second = lane;
        else
          $fatal(1, "more than two crossed lanes");
    endcase
  endtask

  // Icarus fails on a string array or queue here, so each letter is read
  // on its own.
  task automatic read_faults();
    for (int lane = 0; lane < LANES; lane++)
      lane_kind[lane] = KIND_NONE;
    read_fault("a");
    read_fault("b");
    read_fault("c");
    if (cross_first >= 0 && cross_second < 0)
      $fatal(1, "one crossed lane, expected two");
  endtask

  function automatic logic [11:0] map_of(input logic [LANES-1:0] failing);
    logic [11:0] map;
    int          count;
    map   = '0;
    count = 0;
    for (int lane = 0; lane < LANES; lane++)
      if (failing[lane]) begin
        if (count == 0) map[5:0] = {1'b1, 5'(lane)};
        if (count == 1) map[11:6] = {1'b1, 5'(lane)};
        count++;
      end
    return map;
  endfunction

  // Outcome that the repair rules give: lanes that fail the search first,
  // then, while no more than two have failed, late and crossed lanes in use
  // fail alignment and sparse ones fail verify. A late lane's word count is
  // two bits, so a lane three words behind the rest reads one ahead, is
  // delayed and fails verify instead, which either cause allows.
  task automatic expected_repair(output logic [LANES-1:0] failing, output bit up,
                                 output logic [3:0] cause, output bit late_blamed);
    logic [LANES-1:0] used;
    logic [LANES-1:0] blamed;
    bit               aligning;
    failing = '0;
    for (int lane = 0; lane < LANES; lane++)
      failing[lane] = lane_kind[lane] == KIND_OPEN || lane_kind[lane] == KIND_STUCK0
                      || lane_kind[lane] == KIND_STUCK1;
    cause       = cerd2d_pkg::CAUSE_LANES;
    late_blamed = 1'b0;
    up          = $countones(failing) <= 2;
    while (up) begin
      for (int lane = 0; lane < LANES; lane++)
        used[lane] = cerd2d_pkg::logical_lane(5'(lane), map_of(failing)) != 6'h3F;
      blamed   = '0;
      aligning = 1'b0;
      for (int lane = 0; lane < LANES; lane++)
        if (used[lane] && (lane_kind[lane] == KIND_LATE || lane_kind[lane] == KIND_CROSS)) begin
          blamed[lane] = 1'b1;
          aligning     = 1'b1;
          late_blamed  = late_blamed || lane_kind[lane] == KIND_LATE;
        end
      if (!aligning)
        for (int lane = 0; lane < LANES; lane++)
          if (used[lane] && lane_kind[lane] == KIND_SPARSE)
            blamed[lane] = 1'b1;
      if (blamed == '0)
        break;
      failing = failing | blamed;
      cause   = aligning ? cerd2d_pkg::CAUSE_ALIGN : cerd2d_pkg::CAUSE_VERIFY;
      up      = $countones(failing) <= 2;
    end
  endtask

  task automatic check_repair();
    logic [LANES-1:0] failing;
    logic [11:0]      map;
    bit               up;
    logic [3:0]       cause;
    bit               late_blamed;
    string            lanes;
    expected_repair(failing, up, cause, late_blamed);
    map = map_of(failing);
    lanes = "";
    for (int lane = 0; lane < LANES; lane++)
      if (failing[lane]) lanes = {lanes, $sformatf(" %0d", lane)};
    if (up) begin
      check_link_up(REPAIR_WORDS);
      check({repair[13:8], repair[5:0]} == map,
            $sformatf("repair map %03h, expected %03h (lanes%s)", {repair[13:8], repair[5:0]}, map, lanes));
      check(tx.map == map, $sformatf("transmit die holds map %03h, expected %03h", tx.map, map));
    end else begin
      if (late_blamed && status[7:4] == cerd2d_pkg::CAUSE_VERIFY)
        cause = cerd2d_pkg::CAUSE_VERIFY;
      check_failed(cause);
      repeat (STEP_TIMEOUT) if (tx_state != cerd2d_pkg::TX_IDLE) @(posedge rx_clk);
      check(tx_state == cerd2d_pkg::TX_IDLE, "transmit die not returned to idle");
      check_applied_map();
    end
    check(lane_fail[LANES-1:0] == failing,
          $sformatf("failed lanes %05h, expected %05h (lanes%s)", lane_fail[LANES-1:0], failing, lanes));
    $display("note %s: expected %s with lanes%s", case_name, up ? "link up" : "FAIL", lanes);
  endtask

  // ==========================================================================
  // Reset and training
  // ==========================================================================

  // Reset rises from unknown at the first call, so that every asynchronous
  // reset sees an edge.
  task automatic apply_reset();
    #(1.0);
    reset = 1'b1;
    repeat (16) @(posedge rx_clk);
    @(negedge rx_clk);
    reset = 1'b0;
    repeat (4) @(posedge rx_clk);
  endtask

  int train_cycles;

  task automatic wait_training(input int limit);
    train_cycles = 0;
    while (!link_up && !training_failed && train_cycles < limit) begin
      @(posedge rx_clk);
      train_cycles++;
    end
  endtask

  task automatic write_results();
    int file;
    if (codes_file.len() > 0) begin
      file = $fopen(codes_file, "w");
      if (file == 0) $fatal(1, "cannot write %s", codes_file);
      if (status[3:0] == cerd2d_pkg::RX_LINK_UP || status[3:0] == cerd2d_pkg::RX_FAILED)
        $fdisplay(file, "status %s %s", state_name(status[3:0]), cause_name(status[7:4]));
      else
        $fdisplay(file, "status FAIL unfinished");
      for (int lane = 0; lane < LANES; lane++)
        $fdisplay(file, "lane %0d %0d %0d %.3f", lane, codes_read[lane], in_use[lane],
                  lane_skew_ps[lane]);
      $fclose(file);
    end
    if (trace_file.len() > 0) begin
      file = $fopen(trace_file, "w");
      if (file == 0) $fatal(1, "cannot write %s", trace_file);
      $fdisplay(file, "# sweep lane code pass, then chosen lane code in_use");
      for (int lane = 0; lane < LANES; lane++)
        for (int code = 0; code < CODES; code++)
          $fdisplay(file, "sweep %0d %0d %0d", lane, code, sweep_pass[lane][code]);
      for (int lane = 0; lane < LANES; lane++)
        $fdisplay(file, "chosen %0d %0d %0d", lane, codes_read[lane], in_use[lane]);
      $fclose(file);
    end
  endtask

  // ---- results of the case
  task automatic report();
    write_results();
    $write("case %s %s codes", case_name, failures == 0 ? "pass" : "fail");
    for (int lane = 0; lane < LANES; lane++)
      $write(" %0d%s", codes_read[lane], in_use[lane] ? "" : "x");
    $display(" status %s cause %s cycles %0d eye %.2f ps at %.2f ps", state_name(status[3:0]),
             cause_name(status[7:4]), train_cycles, eye_width_ps, eye_centre_ps);
    $display("result %s checks %0d failures %0d unknown %0d", case_name, checks, failures, unknown_bits);
  endtask

  // ==========================================================================
  // Cases
  // ==========================================================================

  // ---- one training for each skew draw
  task automatic run_draws();
    for (int draw = seed; draw < seed + SEED_COUNT; draw++) begin
      draw_label = $sformatf("seed %0d: ", draw);
      if (draw != seed) begin
        clear_knobs();
        draw_skews(draw);
        apply_reset();
      end
      sweep_steps = 0;
      wait_training(TRAIN_LIMIT);
      read_status();
      check_link_up(SEED_WORDS);
      if (status[3:0] == cerd2d_pkg::RX_LINK_UP)
        check_codes();
      check(sweep_steps == CODES, $sformatf("%0d sweep steps, expected %0d", sweep_steps, CODES));
    end
    draw_label = "";
    $display("note %s: seeds %0d to %0d, %0d lanes with no bounded run, largest centring error %.2f ps, least headroom %.2f ps",
             case_name, seed, seed + SEED_COUNT - 1, cut_off_lanes, largest_error, least_headroom);
  endtask

  // ---- restarts written while a message waits for its acknowledgement
  // A reference training gives each lane's code. Every timing then resets
  // both dies, writes restart at its moment and must reach link up with the
  // same codes, after one whole sweep with the transmit die sending PRBS7.
  logic [LANES-1:0][5:0] reference_codes;
  int                    round_trip;

  task automatic write_restart();
    write_register(4'd0, 32'h3);
    sweep_steps = 0;
    idle_steps  = 0;
  endtask

  // The state is sampled at falling edges, clear of the sequencer's updates.
  // A state not reached within TRAIN_LIMIT cycles fails a check.
  task automatic wait_state(input logic [3:0] state, input bit need_issued);
    int cycles;
    cycles = 0;
    do begin
      @(negedge rx_clk);
      cycles++;
    end while (!(rx.sequencer.state == state && (rx.sequencer.issued || !need_issued)) && cycles < TRAIN_LIMIT);
    check(cycles < TRAIN_LIMIT, $sformatf("receive state %0d not reached", state));
  endtask

  task automatic check_restarted();
    wait_training(TRAIN_LIMIT);
    read_status();
    check_link_up(RESTART_WORDS);
    if (status[3:0] == cerd2d_pkg::RX_LINK_UP)
      check_codes();
    for (int lane = 0; lane < LANES; lane++)
      check(codes_read[lane] == reference_codes[lane],
            $sformatf("lane %0d code %0d, expected %0d", lane, codes_read[lane], reference_codes[lane]));
    check(sweep_steps == CODES, $sformatf("%0d sweep steps, expected %0d", sweep_steps, CODES));
    check(idle_steps == 0, $sformatf("%0d sweep steps with the transmit die out of PRBS", idle_steps));
  endtask

  task automatic run_restarts();
    int cycles;
    int timings;
    int failed;
    int waiting;
    int start;
    int start_failures;

    // ---- reference training and its round trip
    wait_state(cerd2d_pkg::RX_START_PRBS, 1'b1);
    start = 0;
    while (rx.sequencer.state == cerd2d_pkg::RX_START_PRBS && start < TRAIN_LIMIT) begin
      @(negedge rx_clk);
      start++;
    end
    round_trip = start;
    wait_training(TRAIN_LIMIT);
    read_status();
    check_link_up(RESTART_WORDS);
    reference_codes = codes_read;
    check(sweep_steps == CODES && idle_steps == 0, "reference training swept out of PRBS");
    $display("note %s: reference lane 0 code %0d, PRBS acknowledged %0d cycles after it was issued",
             case_name, reference_codes[0], round_trip);

    timings = 0;
    failed  = 0;
    waiting = 0;
    if (which == RESTART_TIMINGS) begin
      // ---- restarts while START_PRBS waits, then into START_VERIFY
      for (cycles = RESTART_FIRST; cycles <= RESTART_LAST; cycles++) begin
        // the register takes the write at the given cycle from the release
        draw_label = $sformatf("restart %0d cycles after reset: ", cycles);
        start_failures = failures;
        apply_reset();
        repeat (cycles - 5) @(posedge rx_clk);
        if (rx.sequencer.state == cerd2d_pkg::RX_START_PRBS && rx.sequencer.issued)
          waiting++;
        write_restart();
        check_restarted();
        timings++;
        failed += failures != start_failures;
      end
      for (cycles = 0; cycles <= VERIFY_LAST; cycles += VERIFY_STEP) begin
        draw_label = $sformatf("restart %0d cycles into START_VERIFY: ", cycles);
        start_failures = failures;
        apply_reset();
        wait_state(cerd2d_pkg::RX_START_VERIFY, 1'b0);
        repeat (cycles) @(posedge rx_clk);
        write_restart();
        check_restarted();
        timings++;
        failed += failures != start_failures;
      end
      draw_label = "";
      $display("note %s: %0d of %0d restarts from reset written while START_PRBS waited",
               case_name, waiting, RESTART_LAST - RESTART_FIRST + 1);
    end else begin
      // ---- a second restart within the round trip of the first
      for (int step = 1; step <= ROUND_TRIPS; step++) begin
        cycles = round_trip * step / ROUND_TRIPS;
        draw_label = $sformatf("second restart %0d cycles after the first: ", cycles);
        start_failures = failures;
        apply_reset();
        wait_state(cerd2d_pkg::RX_START_PRBS, 1'b1);
        write_restart();
        repeat (cycles - 1) @(posedge rx_clk);
        write_restart();
        check_restarted();
        timings++;
        failed += failures != start_failures;
      end
      draw_label = "";
    end
    $display("note %s: %0d of %0d timings failed", case_name, failed, timings);
  endtask

  // ---- one training and the checks of the case
  task automatic run_single();
    int two_windows;
    int three_windows;
    int cut_off;

    // ---- training
    if (which == CLOCK_LOST) begin
      wait (rx.sequencer.state == cerd2d_pkg::RX_SEARCH && rx.sequencer.sweep_code == 6'd20);
      set_forwarded(1'b0);
      wait_training(STEP_TIMEOUT);
    end else if (which == CLOCK_ABSENT)
      wait_training(STEP_TIMEOUT + MONITOR_CYCLES);
    else if (which == SIDEBAND_CUT)
      wait_training(MONITOR_CYCLES + STEP_TIMEOUT + MONITOR_CYCLES);
    else
      wait_training(TRAIN_LIMIT);
    read_status();

    // ---- checks of the case
    case (which)
      TRAINING:
        check_link_up(TRAINING_WORDS);
      ALL_GOOD:
        check_link_up(DATA_WORDS);
      LANE_OPEN: begin
        check_link_up(DATA_WORDS);
        check_repaired(5);
      end
      THREE_FAILED: begin
        check_failed(cerd2d_pkg::CAUSE_LANES);
        check(lane_fail[17:0] == 18'h04204, $sformatf("failed lanes %05h, expected 04204", lane_fail[17:0]));
        // the idle message crosses the sideband first
        repeat (STEP_TIMEOUT) if (tx_state != cerd2d_pkg::TX_IDLE) @(posedge rx_clk);
        check(tx_state == cerd2d_pkg::TX_IDLE, "transmit die not returned to idle");
        check_applied_map();

        // a restart through the control register trains and fails again
        write_register(4'd0, 32'h3);
        repeat (4) @(posedge rx_clk);
        check(!training_failed, "restart left the failure standing");
        sweep_steps = 0;
        wait_training(TRAIN_LIMIT);
        read_status();
        check_failed(cerd2d_pkg::CAUSE_LANES);
        check_applied_map();
      end
      CLOCK_ABSENT, CLOCK_LOST:
        check_failed(cerd2d_pkg::CAUSE_CLOCK_LOST);
      SIDEBAND_CUT: begin
        check_failed(cerd2d_pkg::CAUSE_SIDEBAND);
        check(tx_state == cerd2d_pkg::TX_PRBS, "transmit die did not follow the first message");
      end
      STUCK_ZERO: begin
        check_link_up(DATA_WORDS);
        check_repaired(3);
      end
      STUCK_ONE: begin
        check_link_up(DATA_WORDS);
        check_repaired(11);
      end
      SKEWS_WHOLE_UI: begin
        check_link_up(DATA_WORDS);
        cut_off = 0;
        for (int lane = 0; lane < LANES; lane++)
          if (!bounded_run(lane)) cut_off++;
        check(cut_off > 0, "no lane with a cut-off eye");
        $display("note %s: %0d lanes with no bounded run", case_name, cut_off);
      end
      WINDOWS_TWO, WINDOWS_THREE: begin
        check_link_up(DATA_WORDS);
        two_windows   = 0;
        three_windows = 0;
        for (int lane = 0; lane < LANES; lane++) begin
          if (windows(lane, 1) == 2) two_windows++;
          if (windows(lane, 1) == 3) three_windows++;
        end
        check(which == WINDOWS_TWO ? two_windows > 0 : three_windows > 0,
              $sformatf("%0d lanes with two windows and %0d with three", two_windows, three_windows));
        $display("note %s: %0d lanes with two windows, %0d with three", case_name, two_windows,
                 three_windows);
      end
      CLOSED_ALL, CLOSED_SIX: begin
        check(closed_lanes == (which == CLOSED_ALL ? LANES : 6),
              $sformatf("%0d lanes closed at code 0", closed_lanes));
        check_link_up(DATA_WORDS);
      end
      PPM_100:
        check_link_up(LONG_WORDS);
      REPAIR:
        check_repair();
      RESTART: begin
        check_link_up(REPAIR_WORDS);

        // a restart in link up takes the transmit die out of it too
        write_register(4'd0, 32'h3);
        repeat (STEP_TIMEOUT) if (tx_state == cerd2d_pkg::TX_LINK_UP) @(posedge rx_clk);
        check(tx_state == cerd2d_pkg::TX_IDLE, "transmit die stayed in link up");
        repeat (2) @(posedge tx_clk);
        check(!tx_ready, "tx_ready stayed asserted after the restart");
        sweep_steps = 0;
        wait_training(TRAIN_LIMIT);
        read_status();
        check_link_up(REPAIR_WORDS);
      end
      SPARSE_COUNTED:
        check_counted_errors();
      default:
        $fatal(1, "unknown case %s", case_name);
    endcase

    if (status[3:0] == cerd2d_pkg::RX_LINK_UP && which != TRAINING)
      check_codes();
    if (which != CLOCK_ABSENT && which != CLOCK_LOST && which != SIDEBAND_CUT)
      check(sweep_steps == CODES, $sformatf("%0d sweep steps, expected %0d", sweep_steps, CODES));
  endtask

  initial begin
    real offset_v;

    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case");
    which = case_of(case_name);
    if (which == UNKNOWN) $fatal(1, "unknown case %s", case_name);
    if (which == REPAIR && !$value$plusargs("name=%s", case_name)) $fatal(1, "repair case without +name");

    // The model's eye and margin runs share this binary, so that they run
    // compiled rather than in Icarus.
    if (which == MODEL_RUN)
      run_from_plusargs();
    else begin
      if (!$value$plusargs("params=%s", params_file)) $fatal(1, "no +params");
      if (!$value$plusargs("codes=%s", codes_file)) codes_file = "";
      if (!$value$plusargs("trace=%s", trace_file)) trace_file = "";
      if (!$value$plusargs("seed=%d", seed)) seed = 1;
      if (!$value$plusargs("failed_lane=%d", failed_lane)) failed_lane = 7;
      if (!$value$plusargs("second_failed_lane=%d", second_failed_lane)) second_failed_lane = -1;
      ppm = which == PPM_100 ? 100.0 : 25.0;
      rx_half_ps = 640.0 * (1.0 + ppm * 1.0e-6);

      load(params_file);
      clear_knobs();
      draw_skews(seed);
      if (which != RESET && which != TRAINING)
        find_eye();

      // ---- knobs of the case
      case (which)
        TRAINING: begin
          if (failed_lane >= 0)
            lane_fault[failed_lane] = FAULT_OPEN;
          if (second_failed_lane >= 0)
            lane_fault[second_failed_lane] = FAULT_OPEN;
          // every sampler at the offset that the margin will judge
          if ($value$plusargs("offset_v=%f", offset_v))
            for (int lane = 0; lane < LANES; lane++)
              lane_offset_v[lane] = offset_v;
        end
        LANE_OPEN:
          lane_fault[5] = FAULT_OPEN;
        THREE_FAILED: begin
          lane_fault[2]  = FAULT_OPEN;
          lane_fault[9]  = FAULT_OPEN;
          lane_fault[14] = FAULT_OPEN;
        end
        STUCK_ZERO:
          lane_fault[3] = FAULT_STUCK0;
        STUCK_ONE:
          lane_fault[11] = FAULT_STUCK1;
        REPAIR:
          read_faults();
        SPARSE_COUNTED: begin
          prbs_data     = 1'b1;
          sparse_period = COUNTED_SPARSE;
        end
        SKEWS_WHOLE_UI, WINDOWS_TWO, WINDOWS_THREE:
          for (int lane = 1; lane < LANES; lane++)
            lane_skew_ps[lane] = ui_ps * lane / LANES;
        CLOSED_ALL:
          for (int lane = 0; lane < LANES; lane++)
            lane_skew_ps[lane] = skew_for_phase(closed_phase(lane));
        // drawn lanes that happen to start closed move half a UI
        CLOSED_SIX:
          for (int lane = 0; lane < LANES; lane++)
            if (lane % 3 == 1)
              lane_skew_ps[lane] = skew_for_phase(closed_phase(lane));
            else if (closed_at(lane, lane_phase(lane, 0)))
              lane_skew_ps[lane] = wrap(lane_skew_ps[lane] + ui_ps / 2.0);
        default: ;
      endcase

      closed_lanes = 0;
      if (which == CLOSED_ALL || which == CLOSED_SIX)
        for (int lane = 0; lane < LANES; lane++)
          if (closed_at(lane, lane_phase(lane, 0)))
            closed_lanes++;

      // ---- reset and the case
      // The reset case resets once with the forwarded clock absent and once
      // with it running, and reads every register address after each.
      if (which == RESET) begin : reset_case
        int output_unknown;
        int register_unknown;
        int count;
        fwd_run = 1'b0;
        apply_reset();
        output_unknown = count_unknown();
        count_register_unknown(register_unknown);
        set_forwarded(1'b1);
        apply_reset();
        output_unknown += count_unknown();
        count_register_unknown(count);
        register_unknown += count;
        unknown_bits = output_unknown + register_unknown;
        check(output_unknown == 0, $sformatf("%0d output bits unknown after reset", output_unknown));
        check(register_unknown == 0, $sformatf("%0d register bits unknown after reset, addresses 0 to %0d",
                                               register_unknown, cerd2d_pkg::REGISTERS - 1));
        $display("case reset %s unknown %0d", failures == 0 ? "pass" : "fail", unknown_bits);
        $display("result %s checks %0d failures %0d unknown %0d", case_name, checks, failures, unknown_bits);
      end else begin
        fwd_run = which != CLOCK_ABSENT;
        sb_cut  = which == SIDEBAND_CUT;
        apply_reset();
        check(clock_lane_enable, "clock lane not enabled after reset");
        if (which == SEEDS_TYPICAL || which == SEEDS_FAST)
          run_draws();
        else if (which == RESTART_TIMINGS || which == RESTART_ROUND_TRIP)
          run_restarts();
        else
          run_single();
        report();
      end
    end
    $finish;
  end

endmodule
