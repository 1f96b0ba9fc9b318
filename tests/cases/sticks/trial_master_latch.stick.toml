# trial master latch of the flip-flop: a transmission gate from D to m, the forward inverter m to mb,
# and the clocked feedback inverter from mb back to m, drawn with split gates, a second contact
# level, raised pMOS islands, psdm cut-outs and met1 straps for the clock phases, m and mb
cell = "case_trial_master_latch"
ports = ["D", "VGND", "VNB", "VPB", "VPWR", "clkn", "clkp", "mb"]
outputs = ["mb"]
internal = ["m", "fbn", "fbp"]

[n]
w = 0.42
l = 0.15

[p]
w = 0.42
l = 0.15

# transmission gate: nMOS on clkn, pMOS on clkp
[[slot]]
name = "d"
n = "D"
p = "D"
p_offset = 0.535

[[slot]]
name = "c1n"
pad = "clkn"
tracks = [2, 3]

[[slot]]
name = "tg"
n_gate = "clkn"
p_gate = "clkp"

[[slot]]
name = "c1p"
pad = "clkp"
level = "high"
tracks = [3, 4]

[[slot]]
name = "m_node"
n = "m"
p = "m"

# clocked feedback: nMOS on clkp, pMOS on clkn, in series with the pair on mb
[[slot]]
name = "c3n"
pad = "clkp"
tracks = [3, 4]

[[slot]]
name = "fb"
n_gate = "clkp"
p_gate = "clkn"

[[slot]]
name = "c3p"
pad = "clkn"
level = "high"
tracks = [2, 3]

[[slot]]
name = "stack"
n = "fbn"
n_contact = "none"
p = "fbp"
p_contact = "none"

[[slot]]
name = "fb_mb"
gate = "mb"
pad = true
tracks = [3, 4]

[[slot]]
name = "rails"
n = "VGND"
p = "VPWR"

# forward inverter
[[slot]]
name = "fwd"
gate = "m"
pad = true
tracks = [3, 4, 5, 6]

[[slot]]
name = "mb_node"
n = "mb"
p = "mb"

[[wire]]
net = "D"
path = [["d", "n_high"], ["d", "p"]]

[[wire]]
net = "m"
path = [["m_node", "n_high"], ["m_node", "p"]]

[[wire]]
net = "mb"
path = [["mb_node", "n_high"], ["mb_node", "p"]]

[[strap]]
net = "clkn"
track = 2
slots = ["c1n", "c3p"]

[[strap]]
net = "clkp"
track = 4
slots = ["c1p", "c3n"]

[[strap]]
net = "m"
track = 6
slots = ["m_node", "fwd"]

[[strap]]
net = "mb"
track = 4
slots = ["fb_mb", "mb_node"]

[[cutout]]
layer = "psdm"
from = "c1p"
to = "c1p"
edge = 1.895

[[cutout]]
layer = "psdm"
from = "c3p"
to = "c3p"
edge = 1.895
