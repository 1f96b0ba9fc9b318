# an inverter whose output reaches every track in two columns, for the choice of the pin's column
cell = "ixora__case_two_output_columns"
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
name = "y_route"
route = "Y"

[[wire]]
net = "Y"
path = [["out", "n_high"], ["out", "p_low"]]

[[wire]]
net = "Y"
path = [["out", "n"], ["y_route", "n"], ["y_route", "p"], ["out", "p"]]
