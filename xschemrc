# alom: the project's symbols (cells/sym) and xschem's own library (devices/ipin.sym, ...)
set alom_root [file normalize [file dirname [info script]]]
set XSCHEM_LIBRARY_PATH $alom_root/cells:${XSCHEM_SHAREDIR}/xschem_library
# leaf cells netlist as a .subckt with their pins in the order they are drawn
set top_is_subckt 1
set netlist_type spice
