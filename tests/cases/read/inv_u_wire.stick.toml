# inverter whose output runs up two equal li1 columns, so that the Y label
# could sit on either and only the order of the wire segments decides
cell = "ixora__inv_1"
sites = 4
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
tracks = [2, 3, 4]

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

[[slot]]
name = "left"
route = "Y"

[[slot]]
name = "right"
route = "Y"

[[wire]]
net = "Y"
path = [["left", "p_high"], ["left", "n_low"], ["right", "n_low"], ["right", "p_high"]]

[[wire]]
net = "Y"
path = [["out", "n"], ["left", "n"]]
