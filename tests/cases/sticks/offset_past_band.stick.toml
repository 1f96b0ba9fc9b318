# an inverter whose pMOS island is offset past the top of its band
cell = "case_offset_past_band"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
outputs = ["Y"]

[n]
w = 0.65
l = 0.15

[p]
w = 0.65
l = 0.15

[[slot]]
name = "a_pad"
pad = "A"

[[slot]]
name = "rails"
n = "VGND"
p = "VPWR"
p_offset = 0.5

[[slot]]
gate = "A"

[[slot]]
name = "out"
n = "Y"
p = "Y"

[[wire]]
net = "Y"
path = [["out", "n_high"], ["out", "p"]]
