# Release the structural buffer for the supply connections
# global_connect skips an instance that is marked dont_touch, so the mark is lifted here and
# set again by keep_cells.tcl after the power grid is made.
unset_dont_touch [get_cells u_buf]
