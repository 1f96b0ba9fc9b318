# ixora__nand2_1 with the label of input B deleted
cell = "ixora__nand2_1"
delete_label = "B"
