# ----------------------------------------------------------------------------
# runtime.mk  Run-time settings shared by both dies
# ----------------------------------------------------------------------------

export PLACE_DENSITY           = 0.60
export GPL_ROUTABILITY_DRIVEN  = 0
export SKIP_LAST_GASP          = 1
export TNS_END_PERCENT         = 5
export SKIP_INCREMENTAL_REPAIR = 1
