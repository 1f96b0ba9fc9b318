# a cut-out of psdm whose edge lies below the band
cell = "case_cutout_outside_band"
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
layer = "psdm"
from = "a_pad"
to = "a_pad"
edge = 1.2
