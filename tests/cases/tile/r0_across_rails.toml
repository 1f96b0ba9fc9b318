# tile plan case: the test array before its flips across the rails, every pair across a rail in R0 only
name = "case_r0_across_rails"

[[bit]]
cells = ["ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:MY", "ixora_dp10__inv_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__nand2_1:MY", "ixora_dp10__inv_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__nor2_1:MY", "ixora_dp10__inv_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__a21oi_1:MY", "ixora_dp10__inv_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__gdif1_1:MY", "ixora_dp10__inv_1:MY", "ixora_dp10__inv_1:MY"]

[[bit]]
cells = ["ixora_dp10__inv_1:MY", "ixora_dp10__nand2_1:R0", "ixora_dp10__inv_1:MY", "ixora_dp10__nand2_1:MY", "ixora_dp10__inv_1:MY", "ixora_dp10__nor2_1:R0", "ixora_dp10__inv_1:MY", "ixora_dp10__nor2_1:MY", "ixora_dp10__inv_1:MY", "ixora_dp10__a21oi_1:R0", "ixora_dp10__inv_1:MY", "ixora_dp10__a21oi_1:MY", "ixora_dp10__inv_1:MY", "ixora_dp10__gdif1_1:R0", "ixora_dp10__inv_1:MY", "ixora_dp10__gdif1_1:MY", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:MY", "ixora_dp10__nand2_1:R0", "ixora_dp10__nor2_1:R0"]

[[bit]]
cells = ["ixora_dp10__nor2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nor2_1:MY", "ixora_dp10__nand2_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__a21oi_1:MY", "ixora_dp10__nand2_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__gdif1_1:MY", "ixora_dp10__nand2_1:MY", "ixora_dp10__nand2_1:MY", "ixora_dp10__nor2_1:R0", "ixora_dp10__nand2_1:MY", "ixora_dp10__nor2_1:MY", "ixora_dp10__nand2_1:MY", "ixora_dp10__a21oi_1:R0", "ixora_dp10__nand2_1:MY", "ixora_dp10__a21oi_1:MY", "ixora_dp10__nand2_1:MY"]

[[bit]]
cells = ["ixora_dp10__nand2_1:MY", "ixora_dp10__gdif1_1:R0", "ixora_dp10__nand2_1:MY", "ixora_dp10__gdif1_1:MY", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:MY", "ixora_dp10__nor2_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__a21oi_1:MY", "ixora_dp10__nor2_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__gdif1_1:MY", "ixora_dp10__nor2_1:MY", "ixora_dp10__nor2_1:MY", "ixora_dp10__a21oi_1:R0", "ixora_dp10__nor2_1:MY", "ixora_dp10__a21oi_1:MY", "ixora_dp10__nor2_1:MY"]

[[bit]]
cells = ["ixora_dp10__nor2_1:MY", "ixora_dp10__gdif1_1:R0", "ixora_dp10__nor2_1:MY", "ixora_dp10__gdif1_1:MY", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:MY", "ixora_dp10__a21oi_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__gdif1_1:MY", "ixora_dp10__a21oi_1:MY", "ixora_dp10__a21oi_1:MY", "ixora_dp10__gdif1_1:R0", "ixora_dp10__a21oi_1:MY", "ixora_dp10__gdif1_1:MY", "ixora_dp10__gdif1_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__gdif1_1:MY", "ixora_dp10__gdif1_1:MY", "ixora_dp10__inv_1:R0"]

[[bit]]
cells = ["ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__inv_1:R0"]

[[bit]]
cells = ["ixora_dp10__inv_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__nand2_1:R0"]

[[bit]]
cells = ["ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__inv_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nor2_1:R0", "ixora_dp10__nand2_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__a21oi_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__gdif1_1:R0", "ixora_dp10__inv_1:R0"]
