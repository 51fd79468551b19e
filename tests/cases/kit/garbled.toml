[[pair]
ours = "on12_inv_1"
