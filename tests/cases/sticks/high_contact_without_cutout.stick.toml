# a gate contact at the second level with no cut-out of psdm around it
cell = "case_high_contact_without_cutout"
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
