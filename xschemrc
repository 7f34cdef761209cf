# ----------------------------------------------------------------------------
# xschemrc  Symbol search path for the cerd2d leaf cells
# ----------------------------------------------------------------------------
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/cells/sym
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set spice_netlist 1
set top_is_subckt 1
set undo_type memory
