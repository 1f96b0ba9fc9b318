# a buffer whose inner node N folds back under its own tall gate contact, 0.09 um below it
cell = "case_same_net_notch"
ports = ["A", "VGND", "VNB", "VPB", "VPWR", "X"]
outputs = ["X"]
internal = ["N"]

[n]
w = 0.65
l = 0.15

[p]
w = 1.0
l = 0.15

[[slot]]
name = "a_pad"
pad = "A"

# input inverter
[[slot]]
name = "d0"
n = "N"
p = "N"

[[slot]]
gate = "A"

[[slot]]
name = "d1"
n = "VGND"
n_contact = "low"
p = "VPWR"
p_contact = "high"

# output inverter
[[slot]]
name = "gate_n"
gate = "N"
pad = true
style = "tall"

[[slot]]
name = "d2"
n = "X"
n_contact = "short"
p = "X"
p_contact = "short"

[[slot]]
name = "x_join"
route = "X"

[[wire]]
net = "N"
path = [["d0", "n_high"], ["d0", "p_low"]]

# N leaves its gate contact at the pad level, drops at d0 and comes back at n_high to end under the contact
[[wire]]
net = "N"
path = [["gate_n", "pad"], ["d0", "pad"], ["d0", "n_high"], ["gate_n", "n_high"]]

[[wire]]
net = "X"
path = [["d2", "p_low"], ["x_join", "p_low"], ["x_join", "n"], ["d2", "n"]]
