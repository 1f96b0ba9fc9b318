# tile plan case: a name that is no cell name
name = "case array"

[[bit]]
cells = ["ixora_dp10__inv_1"]
