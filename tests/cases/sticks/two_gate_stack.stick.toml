# two gates in series in both rows, with no contact between them (design-review finding DR5)
cell = "case_two_gate_stack"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
outputs = ["Y"]
internal = ["sn", "sp"]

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
n = "sn"
n_contact = "none"
p = "sp"
p_contact = "none"

[[slot]]
gate = "B"

[[slot]]
name = "right"
n = "VGND"
p = "VPWR"

[[slot]]
name = "b_pad"
pad = "B"

[[wire]]
net = "Y"
path = [["left", "n_high"], ["left", "p_low"]]
