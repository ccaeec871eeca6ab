# ----------------------------------------------------------------------
# dont_touch.tcl    Keep every netlist instance as written
# ----------------------------------------------------------------------

# The rails are joined first because global_connect skips every
# instance that is marked dont_touch.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set_dont_touch [get_cells *]
