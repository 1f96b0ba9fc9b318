# dp10 template case: met1 without plan
name = "dp10"
height = 3.40
site = "dp10"
site_width = 0.34
grid = 0.005
pull_up = "sky130_fd_pr__pfet_01v8_hvt"
pull_down = "sky130_fd_pr__nfet_01v8"

# a slice cell is a block with its own well taps
row = false
taps = true

# mcons on every other vertical track, as ct.2 leaves no room for one on each
[rails]
width = 0.48
li_width = 0.17
mcon_offset = 0.51
mcon_pitch = 0.68

# tracks 1 and 8 stay free for routes through the bit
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
