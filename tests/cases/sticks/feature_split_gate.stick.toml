# a column split between an nMOS on A and a pMOS on B, each half with a gate contact at its own level
cell = "case_feature_split_gate"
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
name = "b_pad"
pad = "B"
level = "high"

[[wire]]
net = "Y"
path = [["left", "n_high"], ["left", "p"]]

[[cutout]]
layer = "psdm"
from = "b_pad"
to = "b_pad"
edge = 1.895
