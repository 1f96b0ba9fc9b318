# tile plan case: an empty bit
name = "case_empty_bit"

[[bit]]
cells = ["ixora_dp10__inv_1"]

[[bit]]
cells = []
