// ----------------------------------------------------------------------------
// search_bench.sv  Deskew search on a pass and fail map from a file
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module search_bench;

  localparam int LANES = cerd2d_pkg::LANES;

  logic                  clk   = 1'b0;
  logic                  reset;
  logic                  clear = 1'b0;
  logic                  step  = 1'b0;
  logic [5:0]            code  = '0;
  logic [LANES-1:0]      fail  = '0;
  logic [5:0]            min_width;
  logic [6:0]            ui_codes;
  logic [LANES-1:0][5:0] chosen;
  logic [LANES-1:0]      found;
  logic                  ready;

  bit                    pass_map [LANES][64];

  always #640 clk = ~clk;

  deskew_search search (
    .clk       (clk),
    .reset     (reset),
    .clear     (clear),
    .step      (step),
    .code      (code),
    .fail      (fail),
    .min_width (min_width),
    .ui_codes  (ui_codes),
    .chosen    (chosen),
    .found     (found),
    .ready     (ready)
  );

  // ---- map file: one line of 64 characters 0 or 1 for each lane
  task automatic read_map(input string path);
    int    file;
    int    lane;
    string text;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    lane = 0;
    while ($fgets(text, file) > 0) begin
      if (text.len() < 64) continue;
      if (lane == LANES) $fatal(1, "%s: more than %0d lanes", path, LANES);
      for (int k = 0; k < 64; k++)
        if (text[k] == "1")
          pass_map[lane][k] = 1'b1;
        else if (text[k] == "0")
          pass_map[lane][k] = 1'b0;
        else
          $fatal(1, "%s: lane %0d has '%c' at code %0d", path, lane, text[k], k);
      lane++;
    end
    $fclose(file);
    if (lane != LANES) $fatal(1, "%s: %0d lanes, expected %0d", path, lane, LANES);
  endtask

  initial begin
    string path;
    int    value;
    if (!$value$plusargs("map=%s", path)) $fatal(1, "no +map");
    ui_codes  = $value$plusargs("ui=%d", value) ? 7'(value) : 7'd56;
    min_width = $value$plusargs("width=%d", value) ? 6'(value) : 6'd4;
    read_map(path);

    #1 reset = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk);
    reset = 1'b0;
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    if (ready !== 1'b0) $fatal(1, "ready before the sweep");

    // ---- sweep
    for (int c = 0; c < 64; c++) begin
      code = 6'(c);
      for (int lane = 0; lane < LANES; lane++)
        fail[lane] = !pass_map[lane][c];
      step = 1'b1;
      @(negedge clk);
      step = 1'b0;
      repeat (2) @(negedge clk);
    end

    // ---- serial choice, one cycle a lane
    for (int cycle = 0; !ready; cycle++) begin
      if (cycle == 4 * LANES) $fatal(1, "no result %0d cycles after the sweep", cycle);
      @(negedge clk);
    end

    for (int lane = 0; lane < LANES; lane++)
      $display("chosen %0d %0d %0d", lane, chosen[lane], found[lane]);
    $finish;
  end

endmodule
