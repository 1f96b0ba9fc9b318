# an inverter whose gate contact sits at the second level, in a cut-out of psdm, its pMOS island raised above it
cell = "case_feature_high_contact"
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
level = "high"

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
