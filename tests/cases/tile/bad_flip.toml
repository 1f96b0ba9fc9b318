# tile plan case: a flip that a bit cannot take
name = "case_bad_flip"

[[bit]]
cells = ["ixora_dp10__inv_1:MX"]
