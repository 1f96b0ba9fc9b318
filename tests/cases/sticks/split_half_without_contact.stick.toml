# a split column whose pMOS half has no gate contact
cell = "case_split_half_without_contact"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
outputs = ["Y"]

[n]
w = 0.65
l = 0.15

[p]
w = 0.42
l = 0.15

[[slot]]
name = "a_pad"
pad = "A"

[[slot]]
name = "left"
n = "Y"
p = "Y"
p_offset = 0.535

[[slot]]
name = "split"
n_gate = "A"
p_gate = "B"

[[slot]]
name = "right"
n = "VGND"
p = "VPWR"

[[slot]]
name = "b_route"
route = "B"

[[wire]]
net = "Y"
path = [["left", "n_high"], ["left", "p"]]
