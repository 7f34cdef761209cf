// ----------------------------------------------------------------------------
// margin_top.sv  Model eye and trained margin in Icarus
// ----------------------------------------------------------------------------

module margin_top;

  import cerd2d_margin_pkg::run_from_plusargs;

  initial begin
    run_from_plusargs();
    $finish;
  end

endmodule
