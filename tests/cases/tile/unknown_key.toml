# tile plan case: a key the tiler does not know
name = "case_unknown_key"
pitch = 3.4

[[bit]]
cells = ["ixora_dp10__inv_1"]
