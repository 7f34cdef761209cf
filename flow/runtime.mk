# ----------------------------------------------------------------------------
# runtime.mk  Run-time settings shared by both dies
# ----------------------------------------------------------------------------

# ---- placement
# Cells spread to about the core utilisation, with a site of space on either
# side, so the detailed router's first pass meets fewer pin-access conflicts.
export PLACE_DENSITY                      = 0.45
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# ---- timing repair
# The receive die misses setup by about a nanosecond on the present RTL, so
# full repair only spins. The worst path is still repaired at every step.
export SKIP_LAST_GASP                     = 1
export TNS_END_PERCENT                    = 5
export SKIP_INCREMENTAL_REPAIR            = 1

# ---- global routing
# Half of M2's tracks are held back from the global router, which moves
# wiring to M3 and above, away from the cells' pins.
export FASTROUTE_TCL                      = $(CERD2D_ROOT)/flow/fastroute.tcl
