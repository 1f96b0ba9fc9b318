# tile plan case: no bits
name = "case_no_bits"
