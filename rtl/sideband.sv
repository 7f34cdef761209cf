// ----------------------------------------------------------------------------
// sideband.sv  Low-speed serial message link between the dies
// ----------------------------------------------------------------------------

// Each direction has a clock and a data wire. A frame is a start bit of 1,
// 18 message bits (bit 0 first) and one idle bit of 0. Data changes as the
// sideband clock falls, and the far end samples it on the clock's rising
// edge after synchronising both wires to its own clock. DIVIDE must be a
// power of two of at least 4, so that each clock level lasts two cycles of
// the far end's clock.
module sideband
  import cerd2d_pkg::*;
#(
  parameter int DIVIDE = 4
) (
  input  logic        clk,
  input  logic        reset,

  input  logic        send,
  input  message_t    send_message,
  output logic        busy,

  output logic        sb_clock_out,
  output logic        sb_data_out,
  input  logic        sb_clock_in,
  input  logic        sb_data_in,

  output logic        received,
  output message_t    received_message
);

  localparam int FRAME_BITS = MESSAGE_BITS + 2;

  logic [$clog2(DIVIDE)-1:0] divider;
  logic [FRAME_BITS-1:0]     frame;
  logic [4:0]                bits_left;
  logic                      bit_edge;

  // ---- sender
  assign bit_edge     = divider == '1;
  assign busy         = bits_left != 0;
  assign sb_clock_out = divider[$clog2(DIVIDE)-1];

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      divider      <= '0;
      sb_data_out  <= 1'b0;
      frame        <= '0;
      bits_left    <= '0;
    end else begin
      divider <= divider + 1'b1;

      if (send && !busy) begin
        frame     <= {1'b0, send_message, 1'b1};
        bits_left <= 5'(FRAME_BITS);
      end else if (bit_edge && busy) begin
        sb_data_out <= frame[0];
        frame       <= frame >> 1;
        bits_left   <= bits_left - 5'd1;
      end
    end

  // ---- receiver
  logic                    clock_sync;
  logic                    data_sync;
  logic                    clock_last;
  logic                    active;
  logic [4:0]              count;
  logic [MESSAGE_BITS-2:0] shift;

  sync_bit clock_synchroniser (.clk(clk), .reset(reset), .level_in(sb_clock_in), .level_out(clock_sync));
  sync_bit data_synchroniser  (.clk(clk), .reset(reset), .level_in(sb_data_in),  .level_out(data_sync));

  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      clock_last       <= 1'b0;
      active           <= 1'b0;
      count            <= '0;
      shift            <= '0;
      received         <= 1'b0;
      received_message <= '0;
    end else begin
      clock_last <= clock_sync;
      received   <= 1'b0;
      if (clock_sync && !clock_last) begin
        if (!active) begin
          if (data_sync) begin
            active <= 1'b1;
            count  <= '0;
          end
        end else begin
          shift <= {data_sync, shift[MESSAGE_BITS-2:1]};
          count <= count + 5'd1;
          if (count == 5'(MESSAGE_BITS - 1)) begin
            active           <= 1'b0;
            received         <= 1'b1;
            received_message <= {data_sync, shift};
          end
        end
      end
    end

endmodule
