# a gate contact at a level that the format does not name
cell = "case_level_unknown"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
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
level = "middle"

[[slot]]
name = "rails"
n = "VGND"
p = "VPWR"
p_offset = 0.535

[[slot]]
gate = "A"

[[slot]]
name = "out"
n = "Y"
p = "Y"

[[wire]]
net = "Y"
path = [["out", "n_high"], ["out", "p"]]

[[cutout]]
layer = "psdm"
from = "a_pad"
to = "a_pad"
edge = 1.895
