# ----------------------------------------------------------------------------
# cells.tcl  Logic synthesis to asap7 cells for the cell count
# ----------------------------------------------------------------------------

# ---- inputs from the environment
set top      $::env(CELLS_TOP)
set sources  $::env(CELLS_SOURCES)
set liberty  $::env(CELLS_LIBERTY)
set report   $::env(CELLS_REPORT)

# The first liberty file holds the flip-flops.
set sequential [lindex $liberty 0]
set libs {}
foreach file $liberty {
  lappend libs -liberty $file
}

# ---- generic synthesis
yosys read_slang {*}$sources
yosys hierarchy -check -top $top
yosys synth -top $top -flatten

# ---- mapping, with the platform's DONT_USE_CELLS
yosys dfflibmap -liberty $sequential
yosys abc {*}$libs -dont_use *x1p*_ASAP7* -dont_use *xp*_ASAP7* -dont_use SDF* -dont_use ICG*
yosys opt_clean

yosys tee -q -o $report stat {*}$libs
