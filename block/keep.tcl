# The flops share one function, so the resizer would be free to swap one kind for another. The
# block exists to place these very instances, so every one of them is left alone.
#
# global_connect skips dont_touch instances (ODB-0383), so their supply pins are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_dont_touch [get_cells *]
