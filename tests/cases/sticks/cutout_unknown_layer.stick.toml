# a cut-out in a layer that is no implant band
cell = "case_cutout_unknown_layer"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
outputs = ["Y"]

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
name = "rails"
n = "VGND"
p = "VPWR"

[[slot]]
gate = "A"

[[slot]]
name = "out"
n = "Y"
p = "Y"

[[wire]]
net = "Y"
path = [["out", "n_high"], ["out", "p_low"]]

[[cutout]]
layer = "hvtp"
from = "a_pad"
to = "a_pad"
edge = 0.6
