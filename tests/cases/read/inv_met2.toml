# ixora__inv_1 with a met2 rectangle, a layer that Draw never writes
cell = "ixora__inv_1"

[[add]]
layer = 69
datatype = 20
rect = [0.2, 1.0, 0.5, 1.3]
