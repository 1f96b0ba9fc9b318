# dp11 slice template case: dp10 with only its name changed
name = "dp11"
height = 3.40
site = "dp10"
site_width = 0.34
grid = 0.005
pull_up = "sky130_fd_pr__pfet_01v8_hvt"
pull_down = "sky130_fd_pr__nfet_01v8"

# a slice cell is a block with its own well taps
row = false
taps = true

# The width quantum is under the least mcon pitch, so no set of rail mcons drawn by the cells would
# suit every placement of two cells across a shared rail. The level that places the cells draws
# the rail mcons instead, on every other vertical track of the whole slice.
[rails]
layer = "met1"
width = 0.48
li_width = 0.17
contacts = false
mcon_offset = 0.17
mcon_pitch = 0.68

# Tracks 1 and 8 stay free for routes through the bit. The gate contacts sit on the pad track, and
# every well, implant, hvtp and tap edge is computed from the height, the pad track and the rule table.
[tracks]
offset = 0.17
pitch = 0.34
pins = [2, 3, 4, 5, 6, 7]
pad = 4

[vertical_tracks]
offset = 0.17
pitch = 0.34

# met1 pins: the track of each signal pin by its position in the port list (inputs, then the
# output), one plan for each number of pins. The four-pin plan keeps the three inputs on tracks
# 2 to 4 in port order, where a21oi's A1 and A2 gate contacts are held apart by poly.2.
[pins]
layer = "met1"
plans = [[4, 2], [5, 4, 2], [2, 3, 4, 5]]
