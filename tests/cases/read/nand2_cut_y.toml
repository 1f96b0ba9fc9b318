# ixora__nand2_1 with the li1 that joins Y's n contact to the rest of Y deleted
cell = "ixora__nand2_1"

[[delete]]
layer = 67
datatype = 20
rect = [0.185, 0.735, 0.775, 0.905]
