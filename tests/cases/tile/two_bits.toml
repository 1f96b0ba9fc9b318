# tile plan case: two bits
name = "case_two_bits"

[[bit]]
cells = ["ixora_dp10__inv_1", "ixora_dp10__nand2_1:MY"]

[[bit]]
cells = ["ixora_dp10__nand2_1:R0"]
