# an inverter whose pMOS island sits 0.3 um above its band edge
cell = "case_feature_offset"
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
p_offset = 0.3

[[slot]]
gate = "A"

[[slot]]
name = "out"
n = "Y"
p = "Y"

[[wire]]
net = "Y"
path = [["out", "n_high"], ["out", "p"]]
