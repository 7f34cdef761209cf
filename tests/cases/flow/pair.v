// ----------------------------------------------------------------------------
// pair.v  Two registers and an inverter for the flow bench's tests
// ----------------------------------------------------------------------------

module pair (input d, input clk, output q);
  wire launch, middle;
  DFFHQNx1_ASAP7_75t_R first  (.CLK(clk), .D(d),      .QN(launch));
  INVx1_ASAP7_75t_R    invert (.A(launch), .Y(middle));
  DFFHQNx1_ASAP7_75t_R second (.CLK(clk), .D(middle), .QN(q));
endmodule
