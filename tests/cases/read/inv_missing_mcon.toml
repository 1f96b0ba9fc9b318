# ixora__inv_1 with the first mcon of the VGND rail deleted
cell = "ixora__inv_1"

[[delete]]
layer = 67
datatype = 44
rect = [0.145, -0.085, 0.315, 0.085]
