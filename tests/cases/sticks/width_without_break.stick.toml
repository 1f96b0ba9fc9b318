# two nMOS of different widths in one island, with no break
cell = "case_width_without_break"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y", "Z"]
outputs = ["Y", "Z"]

[n]
w = 0.65
l = 0.15

[p]
w = 1.0
l = 0.15

[[slot]]
name = "a_pad"
pad = "A"

[[slot]]
name = "left"
n = "Y"
p = "Y"

[[slot]]
gate = "A"

[[slot]]
name = "middle"
n = "VGND"
p = "VPWR"

[[slot]]
name = "middle_right"
n = "VGND"
p = "VPWR"
p_contact = "none"

[[slot]]
gate = "B"
n_w = 0.42

[[slot]]
name = "right"
n = "Z"
p = "Z"

[[slot]]
name = "b_pad"
pad = "B"

[[wire]]
net = "Y"
path = [["left", "n_high"], ["left", "p_low"]]

[[wire]]
net = "Z"
path = [["right", "n_high"], ["right", "p_low"]]
