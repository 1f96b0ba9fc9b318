# ixora__nand2_1 with a route slot that draws nothing, which still keeps
# the B contact one grid step further right
cell = "ixora__nand2_1"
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
tracks = [3, 4]

# the VPWR contact starts above track 4, clear of the A column
[[slot]]
name = "left"
n = "Y"
p = "VPWR"
p_contact = "high"

[[slot]]
gate = "A"

[[slot]]
name = "middle"
n = "sna"
n_contact = "none"
p = "Y"

[[slot]]
gate = "B"

# the VPWR contact starts above track 4, clear of the B column
[[slot]]
name = "right"
n = "VGND"
p = "VPWR"
p_contact = "high"

[[slot]]
name = "gap"
route = "B"

[[slot]]
name = "b_pad"
pad = "B"
tracks = [3, 4]

[[wire]]
net = "Y"
path = [["middle", "p_low"], ["middle", "n_high"], ["left", "n_high"]]
