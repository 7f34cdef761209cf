// ----------------------------------------------------------------------------
// margin_top.sv  Model eye and trained margin in Icarus
// ----------------------------------------------------------------------------

module margin_top;

  initial begin
    cerd2d_margin_pkg::run_from_plusargs();
    $finish;
  end

endmodule
