// ----------------------------------------------------------------------------
// align_bench.sv  Receive data path alignment and verify on set words
// ----------------------------------------------------------------------------

`timescale 1ps/1ps

module align_bench;

  import cerd2d_pkg::*;

  logic                        clk16  = 1'b0;
  logic                        clk32  = 1'b0;
  logic                        reset;
  logic [LANES-1:0][31:0]      sent;
  logic [LANES-1:0][15:0]      lane_word;
  logic                        op_request = 1'b0;
  logic [1:0]                  op_code    = OP_ALIGN;
  logic [11:0]                 map        = '0;
  logic                        op_done;
  logic [LANES-1:0]            op_fail;
  logic                        clock_toggle;
  logic [DATA_LANES-1:0][31:0] rx_data;
  logic                        rx_valid;

  // ---- stimulus settings
  // +number_L=N sends lane number N on lane L, +late_L=W sends lane L's
  // words W words late, +error_L sends lane L with a bit error every 40
  // words, +map=HEX sets the repair map, +verify sends PRBS for a verify.
  int          number [LANES];
  int          late   [LANES];
  bit          errors [LANES];
  bit          verify;
  logic [31:0] history [LANES][4];
  logic [1:0]  count = '0;
  logic [31:0] prbs;
  int          words  = 0;

  always begin
    #320 clk16 = ~clk16;
    if (clk16) clk32 = ~clk32;
  end

  prbs7_gen generator (.clk(clk32), .reset(reset), .word(prbs));

  // ---- words of each lane, at its delay
  always @(posedge clk32) begin
    count <= count + 2'd1;
    words <= words + 1;
    for (int lane = 0; lane < LANES; lane++) begin
      for (int k = 3; k > 0; k--) history[lane][k] <= history[lane][k - 1];
      history[lane][0] <= verify ? prbs : align_word(5'(number[lane]), count);
    end
  end

  always_comb
    for (int lane = 0; lane < LANES; lane++) begin
      sent[lane] = history[lane][late[lane]];
      if (errors[lane] && words % 40 == 0)
        sent[lane] = sent[lane] ^ 32'h0000_0100;
    end

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    gearbox_tx gearbox (.clk16(clk16), .reset16(reset), .word(sent[lane]), .lane_word(lane_word[lane]));
  end

  rx_datapath datapath (
    .clk16        (clk16),
    .clk32        (clk32),
    .reset32      (reset),
    .lane_word    (lane_word),
    .op_request   (op_request),
    .op_code      (op_code),
    .map          (map),
    .link_up      (1'b0),
    .op_done      (op_done),
    .op_fail      (op_fail),
    .clock_toggle (clock_toggle),
    .rx_data      (rx_data),
    .rx_valid     (rx_valid)
  );

  task automatic run_operation(input logic [1:0] code);
    logic done_before;
    done_before = op_done;
    @(negedge clk32);
    op_code    = code;
    op_request = ~op_request;
    repeat (400) begin
      @(negedge clk32);
      if (op_done != done_before) break;
    end
    if (op_done == done_before) $fatal(1, "operation %0d did not finish", code);
  endtask

  initial begin
    int value;
    for (int lane = 0; lane < LANES; lane++) begin
      number[lane] = lane;
      late[lane]   = 0;
      errors[lane] = 1'b0;
      for (int k = 0; k < 4; k++) history[lane][k] = '0;
      if ($value$plusargs($sformatf("number_%0d=%%d", lane), value)) number[lane] = value;
      if ($value$plusargs($sformatf("late_%0d=%%d", lane), value)) late[lane] = value;
      if ($test$plusargs($sformatf("error_%0d", lane))) errors[lane] = 1'b1;
      if (late[lane] < 0 || late[lane] > 3) $fatal(1, "lane %0d late by %0d words", lane, late[lane]);
    end
    if ($value$plusargs("map=%h", value)) map = 12'(value);
    verify = 1'b0;

    reset = 1'b1;
    repeat (8) @(posedge clk32);
    reset = 1'b0;
    repeat (8) @(posedge clk32);

    run_operation(OP_ALIGN);
    $display("align %05h", op_fail);
    if ($test$plusargs("verify")) begin
      verify = 1'b1;
      repeat (8) @(posedge clk32);
      run_operation(OP_VERIFY);
      $display("verify %05h", op_fail);
    end
    $finish;
  end

endmodule
