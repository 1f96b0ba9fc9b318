# a nand2 whose A contact runs down to track 2 beside the Y contact of its own column, which leaves no room in 3 sites
cell = "case_tracks_crowd"
sites = 3
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
outputs = ["Y"]
internal = ["sna"]

[n]
w = 0.65
l = 0.15

[p]
w = 1.0
l = 0.15

[[slot]]
name = "a_pad"
pad = "A"
tracks = [2, 3]

[[slot]]
name = "left"
n = "Y"
p = "VPWR"

[[slot]]
gate = "A"

[[slot]]
name = "middle"
n = "sna"
n_contact = "none"
p = "Y"

[[slot]]
gate = "B"

[[slot]]
name = "right"
n = "VGND"
p = "VPWR"

[[slot]]
name = "b_pad"
pad = "B"

[[wire]]
net = "Y"
path = [["middle", "p_low"], ["middle", "n_high"], ["left", "n_high"]]
