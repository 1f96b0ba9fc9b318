# ixora__inv_1 with a poly rectangle above the p diffusion, clear of every other shape
cell = "ixora__inv_1"

[[add]]
layer = 66
datatype = 20
rect = [0.2, 2.0, 0.35, 2.3]
