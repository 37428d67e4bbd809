# ---------------------------------------------------------------------------
# xschemrc  Library path of the Lenkor views
# ---------------------------------------------------------------------------
# Read with --rcfile, so that a run with an empty HOME still finds the
# devices library and this folder's symbols.

set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
