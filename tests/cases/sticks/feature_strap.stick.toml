# two inverters in a row, the inner node carried from the first to the second on a met1 strap
cell = "case_feature_strap"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
outputs = ["X"]
internal = ["inner"]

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
name = "rails_a"
n = "VGND"
p = "VPWR"

[[slot]]
gate = "A"

[[slot]]
name = "out_a"
n = "inner"
p = "inner"

[[slot]]
name = "rails_b"
n = "VGND"
p = "VPWR"

[[slot]]
gate = "inner"

[[slot]]
name = "out_b"
n = "X"
p = "X"

[[slot]]
name = "inner_pad"
pad = "inner"

[[wire]]
net = "inner"
path = [["out_a", "n_high"], ["out_a", "p_low"]]

[[wire]]
net = "X"
path = [["out_b", "n_high"], ["out_b", "p_low"]]

[[strap]]
net = "inner"
track = 3
slots = ["out_a", "inner_pad"]
