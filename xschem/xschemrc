# ASAP7 leaf cells of the lane
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/asap7
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set netlist_type spice
set spiceprefix 1
set lvs_netlist 0
set undo_type memory
