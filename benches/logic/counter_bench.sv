// ----------------------------------------------------------------------------
// counter_bench.sv  Error counters and their crossing on known error streams
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module counter_bench;

  localparam int LANES = cerd2d_pkg::LANES;

  // ==========================================================================
  // Settings
  // ==========================================================================

  // +words=N     words with errors, link up
  // +every_L=K   lane L errored on every Kth of those words, from the first
  // +local_ps=P  local clock period, 1000 ps unless given
  // +nolink      link_up held low throughout
  // +drop        link_up low for 16 words after the errors, then high again
  int  words;
  int  every [LANES];
  int  local_ps;
  bit  hold_low;
  bit  drop;

  // ==========================================================================
  // Clocks and the counters
  // ==========================================================================

  logic clk32 = 1'b0;
  logic clk   = 1'b0;
  logic reset;
  logic reset32;
  logic reset_local;

  always #640 clk32 = ~clk32;

  initial begin
    #(300);
    forever #(local_ps / 2) clk = ~clk;
  end

  logic [LANES-1:0]                      word_error = '0;
  logic                                  link_up    = 1'b0;
  logic [4:0]                            lane       = '0;
  logic [4:0]                            count_lane;
  logic [cerd2d_pkg::ERROR_BITS-1:0]     count;

  reset_sync reset_32    (.clk(clk32), .reset_in(reset), .reset_out(reset32));
  reset_sync local_reset (.clk(clk),   .reset_in(reset), .reset_out(reset_local));

  error_counters counters (
    .clk32      (clk32),
    .reset32    (reset32),
    .word_error (word_error),
    .clk        (clk),
    .reset      (reset_local),
    .link_up    (link_up),
    .lane       (lane),
    .count_lane (count_lane),
    .count      (count)
  );

  // ==========================================================================
  // Run
  // ==========================================================================

  task automatic read_lane(input int number);
    @(negedge clk);
    lane = 5'(number);
    repeat (40) @(posedge clk);
    $display("count %0d %0d %0d", number, count_lane, count);
  endtask

  initial begin
    if (!$value$plusargs("words=%d", words)) words = 0;
    if (!$value$plusargs("local_ps=%d", local_ps)) local_ps = 1000;
    hold_low = $test$plusargs("nolink");
    drop     = $test$plusargs("drop");
    for (int index = 0; index < LANES; index++) begin : every_lane
      int period;
      if (!$value$plusargs($sformatf("every_%0d=%%d", index), period))
        period = 0;
      every[index] = period;
    end
    if (words < 0 || local_ps < 200)
      $fatal(1, "words %0d or local_ps %0d out of range", words, local_ps);

    // ---- reset
    #1;
    reset = 1'b1;
    repeat (8) @(posedge clk32);
    reset = 1'b0;
    repeat (8) @(posedge clk32);

    // ---- link up, then the errored words
    link_up = !hold_low;
    repeat (16) @(posedge clk32);
    for (int word = 0; word < words; word++) begin
      @(negedge clk32);
      for (int index = 0; index < LANES; index++)
        word_error[index] = every[index] > 0 && word % every[index] == 0;
    end
    @(negedge clk32);
    word_error = '0;
    repeat (8) @(posedge clk32);

    if (drop) begin
      link_up = 1'b0;
      repeat (16) @(posedge clk32);
      link_up = 1'b1;
      repeat (16) @(posedge clk32);
    end

    // ---- counts of every lane and of a lane number past the last
    for (int index = 0; index < LANES; index++)
      read_lane(index);
    read_lane(20);
    $finish;
  end

endmodule
