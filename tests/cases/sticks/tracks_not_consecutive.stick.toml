# an inverter whose gate contact names tracks that skip one
cell = "case_pad_tracks"
sites = 3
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
tracks = [3, 5]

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
