# ixora__nand2_1 with an li1 column whose ends lie on no level of the template
cell = "ixora__nand2_1"

[[add]]
layer = 67
datatype = 20
rect = [0.9, 1.4, 1.07, 1.7]
