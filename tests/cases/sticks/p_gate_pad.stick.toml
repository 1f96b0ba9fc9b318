# an inverter with a pull-up on B that crosses the p row only, reached by a pad right of its diffusion
cell = "case_p_gate_pad"
ports = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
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

[[slot]]
name = "gate_b"
gate = "B"
rows = ["p"]

[[slot]]
name = "pull_up"
p = "VPWR"

[[slot]]
name = "b_pad"
pad = "B"

[[wire]]
net = "Y"
path = [["out", "n_high"], ["out", "p_low"]]
