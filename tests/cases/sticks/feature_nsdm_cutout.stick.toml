# an inverter with a cut-out of nsdm beside its nMOS, under its gate contact
cell = "case_feature_nsdm_cutout"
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
layer = "nsdm"
from = "a_pad"
to = "a_pad"
edge = 0.6
