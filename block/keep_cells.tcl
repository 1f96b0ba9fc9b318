# Keep the structural buffer
# The flow removes buffers before and during placement, and u_buf is the block's one ixora__buf_1.
set_dont_touch [get_cells u_buf]
